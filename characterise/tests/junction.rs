// ------------------------------------------------------------------------------
// junction.rs   nwell to substrate junction of every cell
// ------------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;
use std::sync::OnceLock;

use cells::catalog::CATALOGUE;
use characterise::corner::{self, Corner};
use characterise::deck::{LEAKAGE_GMIN, LEAKAGE_OPTIONS};
use characterise::error::read_text;
use characterise::leakage::{self, TEMPERATURES};
use characterise::ngspice::{self, DONE, POINT};
use geometry::layer::NWELL;
use geometry::shape::um;
use geometry::{Cell, Rect, Region};

const MODEL: &str = "sky130_fd_pr__model__parasitic__diode_pd2nw";
const BANK_LIMITS: &str = "signoff/asterpad_bank.limits.toml";
const ROW: &str = "row of every cell";
const ROW_TAG: &str = "row";

// ngspice's constants
const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333e-5;
const ZERO_CELSIUS: f64 = 273.15;

// Allowed ratio of ngspice to the hand calculation
const HAND_TOLERANCE: f64 = 0.02;

// A diode at a fixed reverse voltage whose capacitance shows which corner's
// parameters a deck has loaded
const PROBE_AREA: f64 = 100.0;
const PROBE_PERIMETER: f64 = 40.0;
const PROBE_VOLTS: f64 = 1.0;
const PROBE_TEMP: usize = 1;

fn kit_file(relative: &str) -> PathBuf {
    common::pdk_root().join("sky130A/libs.tech/combined").join(relative)
}

fn case(name: &str) -> String {
    read_text(&common::case(&format!("junction/{name}"))).expect("junction case")
}

// ------------------------------------------------------------------------------
// Model card
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
struct Model {
    // D element inside the subcircuit, for its instance outputs
    element: String,
    js: f64,
    jsw: f64,
    n: f64,
    ns: f64,
    eg: f64,
    xti: f64,
    tref: f64,
}

// Cards of one subcircuit, continuations joined and comments dropped
fn subcircuit_cards(text: &str, name: &str) -> Result<Vec<String>, String> {
    let mut cards: Vec<String> = Vec::new();
    let mut found = false;
    for line in text.lines() {
        let line = line.split('$').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let first = line.split_whitespace().next().unwrap_or("");
        if !found {
            found = first.eq_ignore_ascii_case(".subckt") && line.split_whitespace().nth(1).is_some_and(|word| word.eq_ignore_ascii_case(name));
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(cards);
        }
        match (line.strip_prefix('+'), cards.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => cards.push(line.to_string()),
        }
    }
    if found {
        Err(format!(".subckt {name} has no .ends"))
    } else {
        Err(format!("no .subckt {name}"))
    }
}

// Key and value pairs of a card, keys in lower case
fn card_values(card: &str) -> BTreeMap<String, String> {
    let spaced = card.replace('=', " = ");
    let words: Vec<&str> = spaced.split_whitespace().collect();
    words.windows(3).filter(|triple| triple[1] == "=").map(|triple| (triple[0].to_ascii_lowercase(), triple[2].to_string())).collect()
}

fn model_card(text: &str, name: &str) -> Result<Model, String> {
    let cards = subcircuit_cards(text, name)?;
    let element = cards
        .iter()
        .filter_map(|card| card.split_whitespace().next())
        .find(|word| word.starts_with(['d', 'D']))
        .ok_or_else(|| format!(".subckt {name} has no D element"))?
        .to_ascii_lowercase();
    let card = cards.iter().find(|card| card.to_ascii_lowercase().starts_with(".model")).ok_or_else(|| format!(".subckt {name} has no .model"))?;
    let values = card_values(card);

    // A value in braces names a parameter, which could change with the corner
    // and which the hand calculation cannot read.
    let plain = |key: &str| -> Result<Option<f64>, String> {
        let Some(text) = values.get(key) else { return Ok(None) };
        let value = ngspice::number(text).map_err(|error| format!("{name}: {key} = {text} is not a plain number ({error})"))?;
        Ok(Some(value))
    };
    let needed = |key: &str| plain(key)?.ok_or_else(|| format!("{name} has no {key}"));

    // Only the default law (tlev 0) is written out below
    if let Some(law) = plain("tlev")? {
        if law != 0.0 {
            return Err(format!("{name}: tlev = {law}, whose temperature law the hand calculation does not follow"));
        }
    }
    // ngspice takes ns as 1 when the card does not give it
    let ns = plain("ns")?.unwrap_or(1.0);
    Ok(Model { element, js: needed("js")?, jsw: needed("jsw")?, n: needed("n")?, ns, eg: needed("eg")?, xti: needed("xti")?, tref: needed("tref")? })
}

fn kit_model() -> Model {
    let path = kit_file("continuous/models_diodes.spice");
    let text = read_text(&path).unwrap_or_else(|error| panic!("the kit's diode models: {error}"));
    model_card(&text, MODEL).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

// The kit's sw_nw_pw_cj at a corner, {nominal+corner_factor*offset}. The kit's
// library sets corner_factor to 1 in every section, and the process Monte
// Carlo term that follows is switched off there.
fn well_capacitance(text: &str) -> Result<f64, String> {
    let line = text.lines().find(|line| line.split_whitespace().nth(1) == Some("sw_nw_pw_cj")).ok_or("no .param sw_nw_pw_cj")?;
    let inside = line.split_once('{').and_then(|(_, rest)| rest.split_once('}')).map(|(inside, _)| inside).ok_or_else(|| format!("no braces in {line:?}"))?;
    let (nominal, offset) = inside.split_once("+corner_factor*").ok_or_else(|| format!("cannot read {inside:?}"))?;
    let value = |text: &str| ngspice::number(text).map_err(|error| format!("sw_nw_pw_cj: {error}"));
    Ok(value(nominal)? + value(offset)?)
}

// ------------------------------------------------------------------------------
// Hand calculation
// ------------------------------------------------------------------------------

// Reverse current at VPWR, with ngspice's temperature law of the saturation
// currents. The sidewall takes ns where the area takes n. gmin lies across
// the junction in ngspice, so it is added here too.
fn hand_current(model: &Model, area: f64, perimeter: f64, celsius: f64, volts: f64) -> f64 {
    let kelvin = celsius + ZERO_CELSIUS;
    let ratio = kelvin / (model.tref + ZERO_CELSIUS);
    let thermal = BOLTZMANN_OVER_CHARGE * kelvin;
    let part = |saturation: f64, emission: f64| {
        let law = ((ratio - 1.0) * model.eg / (emission * thermal) + model.xti / emission * ratio.ln()).exp();
        saturation * law * (1.0 - (-volts / (emission * thermal)).exp())
    };
    part(model.js * area, model.n) + part(model.jsw * perimeter, model.ns) + LEAKAGE_GMIN * volts
}

fn within(measured: f64, hand: f64, tolerance: f64) -> bool {
    (measured / hand - 1.0).abs() <= tolerance
}

// ------------------------------------------------------------------------------
// Drawn nwell
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
struct Well {
    name: String,
    tag: String,
    // um and um2
    width: f64,
    area: f64,
    perimeter: f64,
}

// Outline length of a region with its holes. Its rectangles do not overlap,
// so an edge that two of them share is counted once in each.
fn perimeter(region: &Region) -> i64 {
    let rects = region.rects();
    let outlines: i64 = rects.iter().map(|rect| 2 * (rect.width() + rect.height())).sum();
    let overlap = |low: (i64, i64), high: (i64, i64)| (low.1.min(high.1) - low.0.max(high.0)).max(0);
    let mut shared = 0;
    for (index, first) in rects.iter().enumerate() {
        for second in &rects[index + 1..] {
            if first.top == second.bottom || second.top == first.bottom {
                shared += overlap((first.left, first.right), (second.left, second.right));
            }
            if first.right == second.left || second.right == first.left {
                shared += overlap((first.bottom, first.top), (second.bottom, second.top));
            }
        }
    }
    outlines - 2 * shared
}

fn nwell_rects(cell: &Cell) -> Vec<Rect> {
    assert!(cell.instances.is_empty(), "{} places instances, whose nwell is not read here", cell.name);
    cell.shapes.iter().filter(|shape| shape.layer == NWELL).map(|shape| shape.rect).collect()
}

fn well(name: &str, tag: &str, width: i64, region: &Region) -> Well {
    assert!(!region.is_empty(), "{name} has no nwell");
    Well { name: name.to_string(), tag: tag.to_string(), width: um(width), area: region.area() as f64 * 1e-6, perimeter: um(perimeter(region)) }
}

// Every catalogue cell alone, then all of them abutted in one row
fn wells() -> Vec<Well> {
    let mut wells = Vec::new();
    let mut row: Vec<Rect> = Vec::new();
    let mut x = 0;
    for entry in CATALOGUE {
        let cell = entry.build().unwrap_or_else(|error| panic!("{}: {error}", entry.name));
        let rects = nwell_rects(&cell);
        wells.push(well(entry.name, &leakage::tag(entry.name), cell.width(), &Region::new(&rects)));
        row.extend(rects.iter().map(|rect| rect.translated(x - cell.boundary.left, 0)));
        x += cell.width();
    }
    wells.push(well(ROW, ROW_TAG, x, &Region::new(&row)));
    wells
}

// ------------------------------------------------------------------------------
// Extracted netlists
// ------------------------------------------------------------------------------

// Elements of a cell that are a junction: a D card, or a call of a diode
fn junctions(text: &str, cell: &str) -> Result<Vec<String>, String> {
    let cards = subcircuit_cards(text, cell)?;
    Ok(cards
        .iter()
        .filter(|card| {
            let words: Vec<String> = card.split_whitespace().map(str::to_ascii_lowercase).collect();
            let plain: Vec<&String> = words.iter().take_while(|word| !word.contains('=')).collect();
            words[0].starts_with('d') || (words[0].starts_with('x') && plain.last().is_some_and(|model| model.contains("diode")))
        })
        .cloned()
        .collect())
}

// ------------------------------------------------------------------------------
// Deck and readings
// ------------------------------------------------------------------------------

fn value_name(temp: usize, tag: &str) -> String {
    format!("t{temp}_{tag}")
}

fn probe_name(temp: usize) -> String {
    format!("t{temp}_probe_cd")
}

// One deck a corner, every well at VPWR against ground and the probe. The
// corners take their own model library, and sourcing the other two inside
// one start took 33 s against 11 s for three starts, so each corner is a run.
fn deck(corner: &Corner, wells: &[Well], model: &Model) -> (String, Vec<(String, String)>) {
    let mut deck = String::new();
    let mut expected = Vec::new();

    // Header and circuit
    writeln!(deck, "* asterpad nwell junctions at {}", corner.name).unwrap();
    writeln!(deck, ".lib \"{}\" {}", common::models().display(), corner.process).unwrap();
    writeln!(deck, ".temp {}", TEMPERATURES[0]).unwrap();
    writeln!(deck, ".option seed=1 noinit {LEAKAGE_OPTIONS}").unwrap();
    for well in wells {
        writeln!(deck, "x{0} 0 n{0} {MODEL} area={1:.6} perim={2:.6}", well.tag, well.area, well.perimeter).unwrap();
        writeln!(deck, "vn{0} n{0} 0 {1}", well.tag, corner.vdd).unwrap();
    }
    writeln!(deck, "xprobe 0 nprobe {MODEL} area={PROBE_AREA} perim={PROBE_PERIMETER}").unwrap();
    writeln!(deck, "vnprobe nprobe 0 {PROBE_VOLTS}").unwrap();

    // Temperatures
    writeln!(deck, ".control\nset num_threads=1").unwrap();
    for (index, temp) in TEMPERATURES.iter().enumerate() {
        let label = format!("{}, {temp} C", corner.name);
        writeln!(deck, "echo \"{POINT} {label}\"\noption temp={temp}\noption {LEAKAGE_OPTIONS}").unwrap();
        deck.push_str(&study::bound::operating_point());
        for well in wells {
            let name = value_name(index, &well.tag);
            writeln!(deck, "let {name} = -i(vn{})\nprint {name}", well.tag).unwrap();
            expected.push((name, format!("{} at {label}", well.name)));
        }
        if index == PROBE_TEMP {
            let name = probe_name(index);
            writeln!(deck, "let {name} = @d.xprobe.{}[cd]\nprint {name}", model.element).unwrap();
            expected.push((name, format!("the probe at {label}")));
        }
    }
    writeln!(deck, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    (deck, expected)
}

// A reverse-biased junction with gmin across it draws a positive current.
fn readings(text: &str, expected: &[(String, String)]) -> Result<BTreeMap<String, f64>, String> {
    let values = ngspice::read_values(text, expected).map_err(|error| error.to_string())?;
    for (name, place) in expected {
        let amperes = values[name];
        if !(amperes.is_finite() && amperes > 0.0) {
            return Err(format!("{name} = {amperes:e} at {place}: a junction's current and capacitance must be positive and finite"));
        }
    }
    Ok(values)
}

// Greatest figure with its corner
fn largest<'a>(figures: impl IntoIterator<Item = (&'a str, f64)>) -> Option<(&'a str, f64)> {
    figures.into_iter().fold(None, |best, (corner, amperes)| match best {
        Some((_, most)) if most >= amperes => best,
        _ => Some((corner, amperes)),
    })
}

// ------------------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------------------

struct Study {
    model: Model,
    wells: Vec<Well>,
    corners: Vec<Corner>,
    // By corner, then value name
    values: BTreeMap<String, BTreeMap<String, f64>>,
    starts: usize,
}

fn study() -> &'static Study {
    static STUDY: OnceLock<Study> = OnceLock::new();
    STUDY.get_or_init(|| {
        let model = kit_model();
        let wells = wells();
        let corners = corner::read_corners(&common::root().join(BANK_LIMITS)).expect("bank limits");
        let folder = common::folder("junction");
        let before = ngspice::starts();
        let mut values = BTreeMap::new();
        for corner in &corners {
            let (text, expected) = deck(corner, &wells, &model);
            let stem = format!("junction_{}", corner.name);
            let run = ngspice::run(&folder, &stem, &text).unwrap_or_else(|error| panic!("{stem}: {error}"));
            let read = readings(&run.text, &expected).unwrap_or_else(|error| panic!("{stem}: {error}; see {}", folder.join(format!("{stem}.log")).display()));
            values.insert(corner.name.clone(), read);
        }
        Study { model, wells, corners, values, starts: ngspice::starts() - before }
    })
}

fn table(study: &Study) -> String {
    let mut text = String::new();
    let model = &study.model;
    writeln!(text, "{MODEL}: js {:e} A/um2, jsw {:e} A/um, n {}, ns {}, eg {} eV, xti {}, tref {} C", model.js, model.jsw, model.n, model.ns, model.eg, model.xti, model.tref).unwrap();
    writeln!(text, "Reverse current at VPWR, gmin {LEAKAGE_GMIN:e} S, in A").unwrap();
    writeln!(text, "{:<18} {:>7} {:>9} {:>9} {:>6} {:>5} {:>11} {:>11} {:>11}", "cell", "width", "area", "perim", "corner", "vpwr", "-40 C", "27 C", "125 C").unwrap();
    for well in &study.wells {
        for corner in &study.corners {
            let values = &study.values[&corner.name];
            let figures: Vec<String> = (0..TEMPERATURES.len()).map(|index| format!("{:>11.4e}", values[&value_name(index, &well.tag)])).collect();
            writeln!(text, "{:<18} {:>7.3} {:>9.4} {:>9.4} {:>6} {:>5.2} {}", well.name, well.width, well.area, well.perimeter, corner.name, corner.vdd, figures.join(" ")).unwrap();
        }
    }
    writeln!(text, "Greatest over the corners, in pA").unwrap();
    for well in &study.wells {
        let figures: Vec<String> = (0..TEMPERATURES.len())
            .map(|index| {
                let each = study.corners.iter().map(|corner| (corner.name.as_str(), study.values[&corner.name][&value_name(index, &well.tag)]));
                let (corner, amperes) = largest(each).expect("a corner");
                format!("{:>11.4e} {corner:<2}", amperes * 1e12)
            })
            .collect();
        writeln!(text, "{:<18} {}", well.name, figures.join(" ")).unwrap();
    }
    text
}

// ------------------------------------------------------------------------------
// The kit's model against every cell
// ------------------------------------------------------------------------------

#[test]
fn extracted_netlists_hold_no_junction() {
    for entry in CATALOGUE {
        let path = common::built_netlist(entry.name);
        let found = junctions(&read_text(&path).unwrap(), entry.name).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        assert!(found.is_empty(), "{} now holds a junction ({}), so the leakage report has it and the study's words are out of date", path.display(), found.join("; "));
    }
}

#[test]
fn built_gds_holds_the_generated_nwell() {
    for entry in CATALOGUE {
        let path = common::root().join("build/gds").join(format!("{}.gds", entry.name));
        assert!(path.is_file(), "{} is missing: run asterpad-cells first", path.display());
        let cells = geometry::gds::read(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        let built = cells.iter().find(|cell| cell.name == entry.name).unwrap_or_else(|| panic!("{} has no structure {}", path.display(), entry.name));
        let generated = entry.build().unwrap();
        assert_eq!(Region::new(&nwell_rects(built)), Region::new(&nwell_rects(&generated)), "{}", entry.name);
    }
}

#[test]
fn kit_model_gives_plain_saturation_currents() {
    let model = kit_model();
    assert_eq!(model.element, format!("d{MODEL}"));
    assert!(model.js > 0.0 && model.jsw > 0.0 && model.n > 0.0 && model.ns > 0.0, "{model:?}");
}

#[test]
fn junction_of_every_cell_from_three_starts() {
    let study = study();
    let names: Vec<&str> = study.corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, ["tt", "ss", "ff"]);
    assert_eq!(study.starts, study.corners.len());
    assert_eq!(study.wells.len(), CATALOGUE.len() + 1);
    let text = table(study);
    eprintln!("{text}");
    std::fs::write(common::folder("junction").join("junction.txt"), &text).expect("table file");
}

#[test]
fn junction_matches_the_hand_calculation() {
    let study = study();
    let model = &study.model;
    let mut worst: f64 = 0.0;
    for well in &study.wells {
        for corner in &study.corners {
            for (index, temp) in TEMPERATURES.iter().enumerate() {
                let measured = study.values[&corner.name][&value_name(index, &well.tag)];
                let hand = hand_current(model, well.area, well.perimeter, *temp, corner.vdd);
                if well.name == "asterpad__inv_1" && corner.name == "tt" {
                    let junction = hand - LEAKAGE_GMIN * corner.vdd;
                    eprintln!("{} at tt, {temp} C: ngspice {measured:.4e} A, hand {hand:.4e} A (junction {junction:.3e} A), ratio {:.5}", well.name, measured / hand);
                }
                assert!(within(measured, hand, HAND_TOLERANCE), "{} at {}, {temp} C: ngspice {measured:.4e} A against hand {hand:.4e} A (ratio {:.4})", well.name, corner.name, measured / hand);
                worst = worst.max((measured / hand - 1.0).abs());
            }
        }
    }
    eprintln!("largest departure from the hand calculation: {:.2e}", worst);

    // Rates for other layouts, gmin left out
    for temp in TEMPERATURES {
        let vdd = study.corners[0].vdd;
        let area = hand_current(model, 1.0, 0.0, temp, vdd) - LEAKAGE_GMIN * vdd;
        let side = hand_current(model, 0.0, 1.0, temp, vdd) - LEAKAGE_GMIN * vdd;
        eprintln!("{temp} C: {area:.4e} A per um2, {side:.4e} A per um");
    }
}

#[test]
fn each_deck_loads_its_own_corner() {
    let study = study();
    let reference = &study.corners[0];
    let capacitance = |corner: &Corner| {
        let path = kit_file(&format!("continuous/parameters_fet_{}.spice", corner.process));
        well_capacitance(&read_text(&path).unwrap()).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    };
    for corner in &study.corners[1..] {
        let measured = study.values[&corner.name][&probe_name(PROBE_TEMP)] / study.values[&reference.name][&probe_name(PROBE_TEMP)];
        let expected = capacitance(corner) / capacitance(reference);
        eprintln!("probe capacitance {} over {}: {measured:.5}, kit {expected:.5}", corner.name, reference.name);
        assert!((measured / expected - 1.0).abs() < 1e-3, "{} over {}: probe capacitance ratio {measured} against the kit's {expected}", corner.name, reference.name);
        assert!((expected - 1.0).abs() > 0.05, "{} and {} carry the same well capacitance, so the probe tells them apart by nothing", corner.name, reference.name);
    }
}

#[test]
fn abutted_row_has_less_junction_than_its_cells() {
    let study = study();
    let (cells, row) = study.wells.split_at(study.wells.len() - 1);
    let row = &row[0];
    let area: f64 = cells.iter().map(|well| well.area).sum();
    let length: f64 = cells.iter().map(|well| well.perimeter).sum();
    eprintln!("row: area {:.3} um2 against {area:.3}, perimeter {:.3} um against {length:.3}", row.area, row.perimeter);
    assert!(row.area < area && row.perimeter < length);
    for (index, _) in TEMPERATURES.iter().enumerate() {
        for corner in &study.corners {
            let values = &study.values[&corner.name];
            let sum: f64 = cells.iter().map(|well| values[&value_name(index, &well.tag)]).sum();
            assert!(values[&value_name(index, ROW_TAG)] < sum, "row at {}, {} C", corner.name, TEMPERATURES[index]);
        }
    }
}

// ------------------------------------------------------------------------------
// Cases of the readers and the geometry
// ------------------------------------------------------------------------------

const CASE_MODEL: &str = "nokit_nwell_diode";
const CASE_CELL: &str = "nokit_inv";

#[test]
fn model_card_is_read() {
    let model = model_card(&case("model_good.spice"), CASE_MODEL).unwrap();
    assert_eq!(model, Model { element: "dnokit_nwell_diode".into(), js: 2e-18, jsw: 3e-18, n: 1.1, ns: 1.0, eg: 1.2, xti: 4.0, tref: 30.0 });
    assert_eq!(model_card(&case("model_ns.spice"), CASE_MODEL).unwrap().ns, 1.05);
}

#[test]
fn model_card_faults_are_refused() {
    for (file, words) in [
        ("model_missing.spice", "no .subckt"),
        ("model_unclosed.spice", "no .ends"),
        ("model_no_jsw.spice", "has no jsw"),
        ("model_garbled_js.spice", "js = 2e-0x18"),
        ("model_corner_js.spice", "not a plain number"),
        ("model_tlev.spice", "tlev = 1"),
        ("model_no_element.spice", "no D element"),
    ] {
        let error = model_card(&case(file), CASE_MODEL).expect_err(file);
        assert!(error.contains(words), "{file}: {error}");
    }
    assert!(model_card("", CASE_MODEL).is_err());
}

#[test]
fn well_capacitance_is_read_at_corner_factor_one() {
    let line = ".param sw_nw_pw_cj = {9e-05+corner_factor*1.2e-05} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)";
    assert!((well_capacitance(line).unwrap() - 1.02e-4).abs() < 1e-12);
    let negative = ".param sw_nw_pw_cj = {9e-05+corner_factor*-1.24e-05}";
    assert!((well_capacitance(negative).unwrap() - 7.76e-5).abs() < 1e-12);
    assert!(well_capacitance(".param sw_other = {1}").is_err());
    assert!(well_capacitance(".param sw_nw_pw_cj = 9e-05").is_err());
    assert!(well_capacitance(".param sw_nw_pw_cj = {9e-05*corner_factor}").is_err());
    assert!(well_capacitance(".param sw_nw_pw_cj = {9e-0x5+corner_factor*0.0}").is_err());
}

#[test]
fn netlist_junctions_are_found() {
    assert!(junctions(&case("netlist_plain.spice"), CASE_CELL).unwrap().is_empty());
    assert_eq!(junctions(&case("netlist_diode.spice"), CASE_CELL).unwrap(), ["D0 VNB VPB nokit_diode area=6.3 pj=10.1"]);
    assert_eq!(junctions(&case("netlist_diode_call.spice"), CASE_CELL).unwrap().len(), 1);
    assert!(junctions(&case("netlist_unclosed.spice"), CASE_CELL).unwrap_err().contains("no .ends"));
    assert!(junctions(&case("netlist_plain.spice"), "nokit_other").unwrap_err().contains("no .subckt"));
}

#[test]
fn readings_refuse_what_no_junction_draws() {
    let expected: Vec<(String, String)> = ["t1_inv_1", "t1_buf_2"].iter().map(|name| (name.to_string(), format!("{name} in the case"))).collect();
    let good = readings(&case("output_good.txt"), &expected).unwrap();
    assert_eq!(good["t1_inv_1"], 4.61e-17);
    for (file, words) in [
        ("output_negative.txt", "positive and finite"),
        ("output_zero.txt", "positive and finite"),
        ("output_not_finite.txt", "t1_inv_1"),
        ("output_nan.txt", "t1_inv_1"),
        ("output_cut.txt", "stops before"),
        ("output_missing.txt", "no value of t1_buf_2"),
    ] {
        let error = readings(&case(file), &expected).expect_err(file);
        assert!(error.contains(words), "{file}: {error}");
    }
}

#[test]
fn smallest_positive_current_is_a_reading() {
    let expected = vec![("t1_inv_1".to_string(), "the case".to_string())];
    let text = |value: &str| format!("t1_inv_1 = {value}\n{DONE}\n");
    assert!(readings(&text("1e-300"), &expected).is_ok());
    assert!(readings(&text("-1e-300"), &expected).is_err());
    assert!(readings(&text("-0.0"), &expected).is_err());
}

#[test]
fn largest_takes_the_greater_in_either_order() {
    assert_eq!(largest([("tt", 1.0e-12), ("ff", 1.1e-12)]), Some(("ff", 1.1e-12)));
    assert_eq!(largest([("ff", 1.1e-12), ("tt", 1.0e-12)]), Some(("ff", 1.1e-12)));
    assert_eq!(largest([("ss", 2.0e-12), ("tt", 1.0e-12), ("ff", 1.5e-12)]), Some(("ss", 2.0e-12)));
    assert_eq!(largest(Vec::<(&str, f64)>::new()), None);
}

#[test]
fn hand_tolerance_edges() {
    let hand = 1.0e-12;
    assert!(within(hand * (1.0 + HAND_TOLERANCE * 0.99), hand, HAND_TOLERANCE));
    assert!(within(hand * (1.0 - HAND_TOLERANCE * 0.99), hand, HAND_TOLERANCE));
    assert!(!within(hand * (1.0 + HAND_TOLERANCE * 1.01), hand, HAND_TOLERANCE));
    assert!(!within(hand * (1.0 - HAND_TOLERANCE * 1.01), hand, HAND_TOLERANCE));
    assert!(!within(2.0 * hand, hand, HAND_TOLERANCE) && !within(0.5 * hand, hand, HAND_TOLERANCE));
    assert!(!within(f64::NAN, hand, HAND_TOLERANCE));
}

#[test]
fn hand_law_at_the_model_temperature_and_above() {
    let model = Model { element: "d".into(), js: 2e-18, jsw: 3e-18, n: 1.0, ns: 1.0, eg: 1.1, xti: 3.0, tref: 27.0 };
    let volts = 3.3;
    let at_tref = hand_current(&model, 10.0, 20.0, 27.0, volts) - LEAKAGE_GMIN * volts;
    assert!((at_tref / (2e-18 * 10.0 + 3e-18 * 20.0) - 1.0).abs() < 1e-9);

    // Ten degrees warmer
    let warmer = hand_current(&model, 10.0, 20.0, 37.0, volts) - LEAKAGE_GMIN * volts;
    let factor = warmer / at_tref;
    assert!(factor > 3.5 && factor < 5.0, "ten degrees multiply by {factor}");

    // A sidewall with ns above n rises more slowly
    let wider = Model { ns: 1.2, ..model.clone() };
    assert!(hand_current(&wider, 0.0, 20.0, 125.0, volts) < hand_current(&model, 0.0, 20.0, 125.0, volts));
}

#[test]
fn perimeter_of_merged_and_holed_regions() {
    assert_eq!(perimeter(&Region::new(&[Rect::new(0, 0, 10, 20)])), 60);
    assert_eq!(perimeter(&Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10)])), 60);
    assert_eq!(perimeter(&Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(5, 0, 20, 10)])), 60);

    // L shape, apart, touching at a corner
    assert_eq!(perimeter(&Region::new(&[Rect::new(0, 0, 20, 10), Rect::new(0, 10, 10, 20)])), 80);
    assert_eq!(perimeter(&Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10)])), 80);
    assert_eq!(perimeter(&Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(10, 10, 20, 20)])), 80);

    // Frame with a hole
    let frame = [Rect::new(0, 0, 30, 10), Rect::new(0, 20, 30, 30), Rect::new(0, 10, 10, 20), Rect::new(20, 10, 30, 20)];
    assert_eq!(perimeter(&Region::new(&frame)), 120 + 40);
    assert_eq!(perimeter(&Region::default()), 0);
}

#[test]
fn row_of_two_inverters_shares_their_overhang() {
    let entry = CATALOGUE.iter().find(|entry| entry.name == "asterpad__inv_1").unwrap();
    let cell = entry.build().unwrap();
    let rects = nwell_rects(&cell);
    let alone = Region::new(&rects);
    let width = cell.width();
    let pair: Vec<Rect> = rects.iter().flat_map(|rect| [*rect, rect.translated(width, 0)]).collect();
    let together = Region::new(&pair);
    let bounds = alone.bounding_box().unwrap();
    let overhang = bounds.width() - width;
    assert!(overhang > 0, "the nwell does not reach past the cell's sides");
    assert_eq!(together.area(), 2 * alone.area() - overhang * bounds.height());
    assert_eq!(perimeter(&together), 2 * perimeter(&alone) - 2 * bounds.height() - 2 * overhang);
}
