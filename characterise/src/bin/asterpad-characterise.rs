// ------------------------------------------------------------------------------
// asterpad-characterise.rs   command line of the characteriser
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use cells::output::{check_targets, FileSet};
use characterise::catalog::{self, CellSpec, PgType, PowerPin, LIBRARY};
use characterise::compare::{self, Comparison, Side};
use characterise::corner::{self, Corner};
use characterise::deck;
use characterise::error::{fail, Error, Result};
use characterise::flop::{self, ConstraintIndex};
use characterise::grid::{tidy, TableIndex, THRESHOLDS};
use characterise::leakage;
use characterise::lef;
use characterise::liberty;
use characterise::measure::CellFigures;
use characterise::ngspice;
use characterise::routed;
use characterise::search;
use characterise::run::{self, Job};
use characterise::verilog;
use study::lock::{lock_folder, FolderLock};

const USAGE: &str = "\
usage: asterpad-characterise [compare | path | leakage] [options]

Characterises the library's cells at every corner of the limits file and
writes one Liberty file for each corner and one Verilog model for each cell.
A flip-flop runs as six decks a corner: clock-to-Q, setup and hold for
either D edge, and pulse width. The ngspice starts and transients are
counted at the end. Every output folder is checked before the first deck,
and a run's files are written only when all of them can be.
With compare, prints asterpad__inv_1 beside the kit's hvsbt_inv_x1, and
asterpad__buf_2 beside hvsbt_inv_x1 driving hvsbt_inv_x2, at one corner,
input slew and load. With path, simulates the routed block's reported path
in ngspice at each corner and fails when either edge's delay differs from
OpenSTA's by more than 10 %. With leakage, writes every cell's off and
sleep current at -40, 27 and 125 C at each corner of the bank's limits
file, at gmin 1e-18 and at the default, from one deck a corner, and plots
asterpad__inv_1's off current at tt against temperature.

options:
  --limits FILE     corners, from [[corner]]      (signoff/asterpad.limits.toml)
  --cells LIST      cells, comma-separated        (the whole catalogue)
  --corners LIST    corners, comma-separated      (every corner)
  --netlists DIR    extracted CELL.spice          (build/extracted)
  --lef DIR         CELL.lef, for the area        (build/lef)
  --lib DIR         Liberty output                (build/lib)
  --verilog DIR     Verilog output                (build/verilog)
  --work DIR        run folders                   (build/characterise-work)
  --jobs N          ngspice runs at once          (the number of cores)
  --silence S       seconds without a byte of output after which a run is
                    stopped; no other limit of seconds ends a run       (180)
compare only:
  --corner NAME     (tt)   --slew NS (0.2)   --load PF (0.012)
  --work DIR                                      (build/compare-work)
leakage only:
  --out DIR         tables and plot               (build/leakage)
  --reference FILE  bench of the plot's reference device (benches/reference.sp)
  --limits FILE                                   (signoff/asterpad_bank.limits.toml)
  --work DIR                                      (build/leakage/work)
path only:
  --report DIR      path_CORNER_rise.json, _fall  (build/block/timing)
  --spef FILE       routed parasitics             (RESULTS/6_final.spef)
  --sdc FILE        final constraints             (RESULTS/6_final.sdc)
  RESULTS is build/block/flow/results/asterpad/asterpad_block/base, and each
  corner runs in path-CORNER under --work.

A run holds its --work folder until it ends, and a second run in the same
folder is refused before its first deck.
";

const BLOCK_RESULTS: &str = "build/block/flow/results/asterpad/asterpad_block/base";

enum Mode {
    Library,
    Compare,
    Path,
    Leakage,
}

struct Options {
    mode: Mode,
    limits: PathBuf,
    cells: Vec<String>,
    corners: Vec<String>,
    netlists: PathBuf,
    lef: PathBuf,
    lib: PathBuf,
    verilog: PathBuf,
    work: PathBuf,
    jobs: usize,
    corner: String,
    slew: f64,
    load: f64,
    report: PathBuf,
    spef: PathBuf,
    sdc: PathBuf,
    out: PathBuf,
    reference: PathBuf,
}

fn list(text: &str) -> Vec<String> {
    text.split(',').map(str::trim).filter(|item| !item.is_empty()).map(str::to_string).collect()
}

fn options(arguments: &[String]) -> Result<Options> {
    let mut found = Options {
        mode: Mode::Library,
        limits: PathBuf::from("signoff/asterpad.limits.toml"),
        cells: Vec::new(),
        corners: Vec::new(),
        netlists: PathBuf::from("build/extracted"),
        lef: PathBuf::from("build/lef"),
        lib: PathBuf::from("build/lib"),
        verilog: PathBuf::from("build/verilog"),
        work: PathBuf::from("build/characterise-work"),
        jobs: run::default_jobs(),
        corner: "tt".to_string(),
        slew: 0.2e-9,
        load: 0.012e-12,
        report: PathBuf::from("build/block/timing"),
        spef: Path::new(BLOCK_RESULTS).join("6_final.spef"),
        sdc: Path::new(BLOCK_RESULTS).join("6_final.sdc"),
        out: PathBuf::from("build/leakage"),
        reference: PathBuf::from("benches/reference.sp"),
    };
    let (mode, mut at) = match arguments.first().map(String::as_str) {
        Some("compare") => (Mode::Compare, 1),
        Some("path") => (Mode::Path, 1),
        Some("leakage") => (Mode::Leakage, 1),
        _ => (Mode::Library, 0),
    };
    match mode {
        Mode::Leakage => {
            found.limits = PathBuf::from("signoff/asterpad_bank.limits.toml");
            found.work = PathBuf::from("build/leakage/work");
        }
        Mode::Compare => found.work = PathBuf::from("build/compare-work"),
        Mode::Library | Mode::Path => {}
    }
    found.mode = mode;
    while at < arguments.len() {
        let key = arguments[at].as_str();
        let value = arguments.get(at + 1).cloned().ok_or_else(|| Error::new(format!("{key} needs a value\n{USAGE}")))?;
        let number = |text: &str| text.parse::<f64>().map_err(|_| Error::new(format!("{key} takes a number, not {text:?}")));
        match key {
            "--limits" => found.limits = value.into(),
            "--cells" => found.cells = list(&value),
            "--corners" => found.corners = list(&value),
            "--netlists" => found.netlists = value.into(),
            "--lef" => found.lef = value.into(),
            "--lib" => found.lib = value.into(),
            "--verilog" => found.verilog = value.into(),
            "--work" => found.work = value.into(),
            "--jobs" => {
                found.jobs = value.parse().ok().filter(|jobs| *jobs > 0).ok_or_else(|| Error::new(format!("--jobs takes a count above zero, not {value:?}")))?
            }
            "--silence" => study::process::set_silence(&value).map_err(Error::new)?,
            "--corner" => found.corner = value,
            "--slew" => found.slew = number(&value)? * 1e-9,
            "--load" => found.load = number(&value)? * 1e-12,
            "--report" => found.report = value.into(),
            "--spef" => found.spef = value.into(),
            "--sdc" => found.sdc = value.into(),
            "--out" => found.out = value.into(),
            "--reference" => found.reference = value.into(),
            _ => return fail(format!("unknown option {key}\n{USAGE}")),
        }
        at += 2;
    }
    Ok(found)
}

fn pdk_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => fail("PDK_ROOT is not set"),
    }
}

// The flip-flop's paragraph is written only with a flip-flop in the library.
fn header(corner: &Corner, cells: &[&CellSpec]) -> String {
    let mut text = common_header(corner);
    text.push_str(&supplies_text(corner, cells));
    text.push_str(&format!(
        "\nLeakage is the DC power of every source in each input state, with gmin\n\
         at {:.0e}. Written by asterpad-characterise; rebuild with make views.",
        deck::LEAKAGE_GMIN
    ));
    if cells.iter().any(|spec| spec.is_sequential()) {
        text.push_str(&format!(
            "\nFlip-flops: the setup (hold) is the least time between the D and the\n\
             clock 50 % points for which Q still takes the new (old) value within\n\
             {:.0} % of its own clock-to-Q delay. It is searched on {} clock by {} data\n\
             slews with Q at {} pF, and the least high and low clock pulses, between\n\
             their 50 % points, are judged alike. The Q arc's energy is the clock\n\
             edge's less the CLK pin's rise energy at the same slew, so that the two\n\
             add up to the edge once. D's energy is taken with CLK low. Leakage\n\
             states include the stored value, as Q.",
            search::DELAY_SHARE * 100.0,
            ConstraintIndex::library().clock.len(),
            ConstraintIndex::library().data.len(),
            tidy(flop::CONSTRAINT_LOAD * 1e12)
        ));
    }
    text
}

fn common_header(corner: &Corner) -> String {
    let name = corner.library_name(LIBRARY);
    format!(
        "{name}: asterpad row cells at {}, {} C, {:.2} V.\n\
         Characterised in ngspice on the cells' extracted netlists with the kit's\n\
         combined device models. Delays run from the input's {:.0} % crossing to\n\
         the output's {:.0} % crossing, and slews from {:.0} % to {:.0} % of the\n\
         swing, rising and falling alike. Each input edge is a straight ramp from\n\
         rail to rail whose {:.0} % to {:.0} % time is the slew. Pin capacitance is\n\
         the input's charge over its swing at the first grid point.",
        corner.process,
        corner.temp,
        corner.vdd,
        THRESHOLDS.input * 100.0,
        THRESHOLDS.output * 100.0,
        THRESHOLDS.slew_lower * 100.0,
        THRESHOLDS.slew_upper * 100.0,
        THRESHOLDS.slew_lower * 100.0,
        THRESHOLDS.slew_upper * 100.0
    )
}

// Supplies with a voltage, the primary one first
fn energised(corner: &Corner, cells: &[&CellSpec]) -> Vec<&'static PowerPin> {
    let mut found: Vec<&'static PowerPin> = cells.iter().flat_map(|spec| spec.power.iter()).filter(|pin| deck::rail_volts(pin.rail, corner) != 0.0).collect();
    found.sort_by_key(|pin| (pin.pg_type != PgType::PrimaryPower, pin.name));
    found.dedup_by_key(|pin| pin.name);
    found
}

fn supplies_text(corner: &Corner, cells: &[&CellSpec]) -> String {
    let pins = energised(corner, cells);
    let names: Vec<&str> = pins.iter().map(|pin| pin.name).collect();
    let list = match names.as_slice() {
        [] => "none".to_string(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    };
    let mut text = format!(
        "\nEnergies are internal. They sum the charge that each energised supply\n\
         ({list}) gives, times its voltage, less leakage and less the load's\n\
         CV^2 on the rising edge."
    );
    let primary = pins.iter().find(|pin| pin.pg_type == PgType::PrimaryPower);
    if let (Some(well), Some(primary)) = (pins.iter().find(|pin| pin.pg_type == PgType::Nwell), primary) {
        text.push_str(&format!(
            "\n{} is counted because a placed row's taps tie it to {}, which then\n\
             gives the PMOS devices' well charge. One edge draws that charge and\n\
             the opposite edge returns it.",
            well.name, primary.name
        ));
    }
    text
}

fn chosen_cells(names: &[String]) -> Result<Vec<&'static CellSpec>> {
    if names.is_empty() {
        return Ok(catalog::all()?.iter().collect());
    }
    names.iter().map(|name| catalog::find(name)).collect()
}

// Held until the run ends
fn lock_work(folder: &Path) -> Result<FolderLock> {
    lock_folder(folder).map_err(Error::new)
}

fn area(folder: &Path, cell: &str) -> Result<f64> {
    lef::area(&folder.join(format!("{cell}.lef")), cell)
}

fn liberty_path(options: &Options, corner: &Corner) -> PathBuf {
    options.lib.join(format!("{}.lib", corner.library_name(LIBRARY)))
}

fn verilog_path(options: &Options, spec: &CellSpec) -> PathBuf {
    options.verilog.join(format!("{}.v", spec.name))
}

// ------------------------------------------------------------------------------
// Library run
// ------------------------------------------------------------------------------

fn characterise(options: &Options) -> Result<()> {
    let started = Instant::now();
    let cells = chosen_cells(&options.cells)?;
    let root = pdk_root()?;
    let models = deck::models(&root);
    if !models.is_file() {
        return fail(format!("{} is missing", models.display()));
    }
    let corners = corner::select(&corner::read_corners(&options.limits)?, &options.corners)?;

    // Output folders, before the first deck
    let targets: Vec<PathBuf> =
        corners.iter().map(|corner| liberty_path(options, corner)).chain(cells.iter().map(|spec| verilog_path(options, spec))).collect();
    check_targets(&targets)?;

    let areas = cells.iter().map(|spec| area(&options.lef, spec.name)).collect::<Result<Vec<_>>>()?;
    let table_index = TableIndex::library();
    table_index.check()?;
    let index = ConstraintIndex::library();
    index.check(&table_index)?;
    let _lock = lock_work(&options.work)?;
    let jobs: Vec<Job> = corners
        .iter()
        .flat_map(|corner| cells.iter().flat_map(|spec| run::jobs(spec, corner, run::netlist_path(&options.netlists, spec.name), &index)))
        .collect();
    println!("{} decks on {} workers", jobs.len(), options.jobs.min(jobs.len()));
    let outcomes = match run::run_all(&jobs, &table_index, &models, &options.work, options.jobs) {
        Ok(outcomes) => outcomes,
        Err(error) => {
            println!("{}", counts());
            return Err(error);
        }
    };

    // Liberty, one file a corner
    let mut files = FileSet::new();
    let mut typical = None;
    for corner in &corners {
        let mut entries: Vec<(&CellSpec, f64, CellFigures)> = Vec::new();
        for (spec, area) in cells.iter().zip(&areas) {
            let own: Vec<&run::Outcome> =
                jobs.iter().zip(&outcomes).filter(|(job, _)| job.corner.name == corner.name && job.spec.name == spec.name).map(|(_, outcome)| outcome).collect();
            let figures = if spec.is_sequential() {
                let pieces = own.iter().map(|outcome| outcome.piece.clone().ok_or_else(|| Error::new(format!("{} at {}: a part came back without figures", spec.name, corner.name)))).collect::<Result<Vec<_>>>()?;
                flop::assemble(spec, &corner.name, &index, &table_index, pieces)?
            } else {
                match own.as_slice() {
                    [outcome] => outcome.figures.clone(),
                    _ => return fail(format!("{} at {}: {} decks came back, not one", spec.name, corner.name, own.len())),
                }
            };
            entries.push((spec, *area, figures));
        }
        let library = liberty::library_group(corner, &table_index, LIBRARY, &entries);
        let path = liberty_path(options, corner);
        let text = liberty::checked_text(&path, &library, &header(corner, &cells))?;
        files.write(&path, &text)?;
        if corner.process == "tt" || typical.is_none() {
            typical = Some((corner.clone(), path, text));
        }
    }

    // Verilog from the typical Liberty
    let (corner, path, text) = typical.expect("a corner");
    let library = liberty::parse(&text, &path.display().to_string())?;
    let (slew_index, load_index) = (table_index.slew_index(verilog::SPECIFY_SLEW)?, table_index.load_index(verilog::SPECIFY_LOAD)?);
    let source = format!(
        "{}\nat input slew {} ns and load {} pF (row {}, column {})",
        corner.library_name(LIBRARY),
        tidy(verilog::SPECIFY_SLEW * 1e9),
        tidy(verilog::SPECIFY_LOAD * 1e12),
        slew_index + 1,
        load_index + 1
    );
    for spec in &cells {
        let text = if spec.is_sequential() {
            let timing = verilog::flop_timing(spec, &library, &table_index, &index)?;
            verilog::flop_module(spec, &timing, &corner.library_name(LIBRARY))?
        } else {
            let delays = verilog::path_delays(spec, &library, slew_index, load_index)?;
            verilog::module(spec, &delays, &source)?
        };
        files.write(&verilog_path(options, spec), &text)?;
    }

    // Every file or none
    let written = files.commit()?;
    for path in written.iter().take(corners.len()) {
        println!("wrote {}", path.display());
    }
    println!("wrote {} Verilog models in {}", cells.len(), options.verilog.display());
    println!("{}", counts());
    println!("total {:.1} s", started.elapsed().as_secs_f64());
    Ok(())
}

fn counts() -> String {
    let share = ngspice::largest_share().map_or(String::new(), |share| {
        format!(
            "\nlargest transient: {:.3} of its count, {:.2} times its stop over its maximum step plus breakpoints ({})",
            share.share,
            share.ratio(),
            share.place
        )
    });
    format!("ngspice starts: {}, transients: {}{share}", ngspice::starts(), ngspice::transients())
}

// ------------------------------------------------------------------------------
// Kit comparison
// ------------------------------------------------------------------------------

fn compare_run(options: &Options) -> Result<()> {
    let root = pdk_root()?;
    let models = deck::models(&root);
    let corners = corner::read_corners(&options.limits)?;
    let corner = corner::select(&corners, std::slice::from_ref(&options.corner))?.remove(0);
    let _lock = lock_work(&options.work)?;
    let own = |name: &str| -> Result<Side> {
        let spec = catalog::find(name)?;
        Ok(Side { label: name.to_string(), spec, netlist: run::netlist_path(&options.netlists, name), area: area(&options.lef, name)? })
    };
    let comparisons = [
        Comparison { own: own("asterpad__inv_1")?, kit: compare::kit_inverter(&root) },
        Comparison { own: own("asterpad__buf_2")?, kit: compare::kit_buffer(&root, &options.work)? },
    ];
    let setting = compare::Setting {
        corner: &corner,
        slew: options.slew,
        load: options.load,
        models: &models,
        work: &options.work,
        jobs: options.jobs,
    };
    let rows = compare::rows(&comparisons, &setting)?;
    print!("\n{}", compare::table(&rows, &corner.name, options.slew, options.load));
    println!("\n{}", counts());
    Ok(())
}

// ------------------------------------------------------------------------------
// Routed path
// ------------------------------------------------------------------------------

fn path_run(options: &Options) -> Result<()> {
    let models = deck::models(&pdk_root()?);
    let corners = corner::select(&corner::read_corners(&options.limits)?, &options.corners)?;
    let _lock = lock_work(&options.work)?;
    let setting = routed::Setting {
        reports: &options.report,
        spef: &options.spef,
        sdc: &options.sdc,
        netlists: &options.netlists,
        models: &models,
        work: &options.work,
        corners: &corners,
    };
    let outcome = routed::run(&setting);
    if let Ok(outcome) = &outcome {
        print!("{}", routed::table(outcome));
    }
    println!("\n{}", counts());
    routed::judge(&outcome?.rows())
}

// ------------------------------------------------------------------------------
// Leakage report
// ------------------------------------------------------------------------------

const PLOT_CELL: &str = "asterpad__inv_1";
const PLOT_CORNER: &str = "tt";
const LEAKAGE_TABLES: [&str; 3] = ["leakage.txt", "leakage.csv", "states.csv"];

fn leakage_run(options: &Options) -> Result<()> {
    let started = Instant::now();
    let cells = chosen_cells(&options.cells)?;
    let models = deck::models(&pdk_root()?);
    if !models.is_file() {
        return fail(format!("{} is missing", models.display()));
    }
    let corners = corner::select(&corner::read_corners(&options.limits)?, &options.corners)?;

    // Output folder, before the first deck
    let plot = options.out.join(format!("{PLOT_CELL}_{PLOT_CORNER}.svg"));
    let targets: Vec<PathBuf> = LEAKAGE_TABLES.iter().map(|name| options.out.join(name)).chain([plot.clone()]).collect();
    check_targets(&targets)?;
    let _lock = lock_work(&options.work)?;

    let setting = leakage::Setting {
        cells: &cells,
        corners: &corners,
        netlists: &options.netlists,
        models: &models,
        work: &options.work,
        jobs: options.jobs,
    };
    let outcome = leakage::run(&setting);
    println!("ngspice starts: {}", ngspice::starts());
    let report = outcome?;
    for (corner, seconds) in &report.seconds {
        println!("leakage deck at {corner}: {seconds:.1} s");
    }
    let text = leakage::table(&report.rows, &report.skipped);
    print!("\n{text}");

    // The reference device, from its bench in plain ngspice
    let log = study::plain::run("ngspice", &options.reference, &options.work.join("reference"))
        .map_err(|error| Error::new(format!("{}: {error}", options.reference.display())))?;
    let mut series = vec![leakage::reference_series(&log, "nfet_01v8 2/0.15, VDS 1.8 V, gmin 1e-18")?];
    series.extend(leakage::off_series(&report.rows, PLOT_CELL, PLOT_CORNER)?);
    let svg = leakage::svg(&format!("Off current: {PLOT_CELL} at {PLOT_CORNER} and the reference device"), &series)?;

    // Tables and plot, every file or none
    let mut files = FileSet::new();
    let contents = [text, leakage::csv(&report.rows), leakage::states_csv(&report.readings), svg];
    for (path, content) in targets.iter().zip(contents) {
        files.write(path, content)?;
    }
    files.commit()?;
    println!("reference bench {}: 1 more ngspice start", options.reference.display());
    println!("\nwrote leakage.txt, leakage.csv, states.csv and {} in {}", plot.file_name().and_then(|name| name.to_str()).unwrap_or(""), options.out.display());
    println!("ngspice starts: {} decks, total {:.1} s", report.starts, started.elapsed().as_secs_f64());
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.iter().any(|argument| argument == "--help" || argument == "-h") {
        print!("{USAGE}");
        return ExitCode::SUCCESS;
    }
    let result = options(&arguments).and_then(|options| match options.mode {
        Mode::Library => characterise(&options),
        Mode::Compare => compare_run(&options),
        Mode::Path => path_run(&options),
        Mode::Leakage => leakage_run(&options),
    });
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            for line in error.to_string().lines() {
                eprintln!("asterpad-characterise: {line}");
            }
            ExitCode::FAILURE
        }
    }
}
