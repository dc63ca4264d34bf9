// ------------------------------------------------------------------------------
// platform.rs   flow platform files from the catalogue and the views
// ------------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cells::catalog::{self, Entry, CATALOGUE};
use cells::platform::{platform, CELLS_MK, MERGED_LEF, TAPCELL_TCL, TRACKS_TCL};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

const SUBSET: [&str; 6] = [
    "asterpad__inv_1",
    "asterpad__buf_2",
    "asterpad__tie_1",
    "asterpad__tap_1",
    "asterpad__fill_1",
    "asterpad__fill_2",
];

const NOTICE: &str = "# Written by asterpad-cells --platform";

const TT_LIBERTY: &str = "lib/asterpad__tt_025C_3v30.lib";

// A GDS as text, where the binary stream belongs
const TEXT_GDS: &str = "HEADER 600\nBGNLIB\nLIBNAME asterpad__inv_1\nUNITS 0.001 1e-09\nENDLIB\n";

// Lines of cells.mk between the notice and the exports
const GUARD: [&str; 9] = [
    "ifndef ASTERPAD_BUILD",
    "$(error ASTERPAD_BUILD is not set, and cells.mk names its files under it (make block sets it))",
    "endif",
    "ifneq ($(words $(ASTERPAD_BUILD)),1)",
    "$(error ASTERPAD_BUILD must be one path without spaces, not \"$(ASTERPAD_BUILD)\")",
    "endif",
    "ifeq ($(filter /%,$(ASTERPAD_BUILD)),)",
    "$(error ASTERPAD_BUILD must be an absolute path, not \"$(ASTERPAD_BUILD)\")",
    "endif",
];

const BUILD: &str = "$(ASTERPAD_BUILD)";

// ------------------------------------------------------------------------------
// Files and folders
// ------------------------------------------------------------------------------

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().expect("workspace root").to_path_buf()
}

fn case(name: &str) -> PathBuf {
    repository().join("tests/cases/platform").join(name)
}

// Empty scratch folder
fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("platform").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("an old scratch folder removed");
    }
    fs::create_dir_all(&folder).expect("a scratch folder");
    folder
}

fn subset() -> Vec<Entry> {
    SUBSET.iter().map(|name| *catalog::find(name).expect("a cell of the catalogue")).collect()
}

// Views of the given cells under the scratch folder
fn views(scratch: &Path, entries: &[Entry]) -> PathBuf {
    let cells: Vec<_> = entries.iter().map(|entry| entry.build().expect("a drawn cell")).collect();
    let folder = scratch.join("views");
    cells::views::write(&folder, &cells).expect("views written");
    folder
}

fn lef(views: &Path, cell: &str) -> PathBuf {
    views.join("lef").join(format!("{cell}.lef"))
}

fn gds(views: &Path, cell: &str) -> PathBuf {
    views.join("gds").join(format!("{cell}.gds"))
}

// A Liberty file copied into the views folder, where cells.mk can name it
fn liberty_in(views: &Path, from: &Path) -> PathBuf {
    let path = views.join("lib").join(from.file_name().expect("a file name"));
    fs::create_dir_all(views.join("lib")).expect("a lib folder");
    fs::copy(from, &path).expect("a Liberty file copied");
    path
}

// The error of a run on the subset, which must write nothing
fn failure(scratch: &Path, views: &Path, liberty: &Path) -> String {
    let out = scratch.join("platform");
    let error = platform(&subset(), views, liberty, &out).expect_err("an error").to_string();
    assert!(!out.exists(), "a failed run made {}", out.display());
    error
}

fn canonical(path: &Path) -> String {
    fs::canonicalize(path).expect("an existing path").to_string_lossy().into_owned()
}

// Name and value of each export line, behind the notice and the guard
fn exports(text: &str) -> Vec<(String, String)> {
    let lines: Vec<&str> = text.lines().collect();
    assert!(lines.len() > GUARD.len() && lines[1..=GUARD.len()] == GUARD, "{text}");
    lines[GUARD.len() + 1..]
        .iter()
        .map(|line| {
            let rest = line.strip_prefix("export ").unwrap_or_else(|| panic!("not an export: {line}"));
            let (name, value) = rest.split_once(" = ").unwrap_or_else(|| panic!("no value: {line}"));
            (name.trim().to_string(), value.to_string())
        })
        .collect()
}

// ------------------------------------------------------------------------------
// Generated files
// ------------------------------------------------------------------------------

#[test]
fn platform_holds_four_files_of_the_subset() {
    let folder = scratch("subset");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let out = views.join("platform");
    let written = platform(&subset(), &views, &liberty, &out).expect("a platform");
    let names: Vec<String> = written.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(names, [MERGED_LEF, TRACKS_TCL, TAPCELL_TCL, CELLS_MK]);
    for path in &written {
        let text = fs::read_to_string(path).expect("a written file");
        assert!(text.lines().next().is_some_and(|line| line.starts_with(NOTICE)), "{}", path.display());
    }

    // Merged LEF
    let merged = fs::read_to_string(out.join(MERGED_LEF)).expect("the merged LEF");
    let count = |statement: &str| merged.lines().filter(|line| line.trim() == statement).count();
    assert_eq!(count("END LIBRARY"), 1);
    assert_eq!(count("VERSION 5.7 ;"), 1);
    assert_eq!(count("UNITS"), 1);
    assert_eq!(count("SITE asterpad_site"), 1);
    assert_eq!(count("SITE asterpad_site_dbl"), 1);
    for name in SUBSET {
        assert_eq!(count(&format!("MACRO {name}")), 1, "{name}");
        assert_eq!(count(&format!("END {name}")), 1, "{name}");
    }
    assert_eq!(merged.lines().last(), Some("END LIBRARY"));
    let macros = geometry::lef::read_macros(&out.join(MERGED_LEF)).expect("a readable LEF");
    assert_eq!(macros.iter().map(|found| found.name.as_str()).collect::<Vec<_>>(), SUBSET);

    // Tracks and taps
    let tracks = fs::read_to_string(out.join(TRACKS_TCL)).expect("the track file");
    assert_eq!(
        tracks.lines().skip(1).collect::<Vec<_>>(),
        [
            "make_tracks li1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370",
            "make_tracks met1 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370",
            "make_tracks met2 -x_offset 0.240 -x_pitch 0.480 -y_offset 0.185 -y_pitch 0.370",
            "make_tracks met3",
            "make_tracks met4",
            "make_tracks met5",
        ]
    );
    let taps = fs::read_to_string(out.join(TAPCELL_TCL)).expect("the tap file");
    assert_eq!(taps.lines().skip(1).collect::<Vec<_>>(), ["tapcell -distance 11.520 -tapcell_master asterpad__tap_1"]);

    // Make variables
    let text = fs::read_to_string(out.join(CELLS_MK)).expect("cells.mk");
    let gds: Vec<String> = SUBSET.iter().map(|name| format!("{BUILD}/gds/{name}.gds")).collect();
    let platform = format!("{BUILD}/platform");
    let expected = [
        ("SC_LEF", format!("{platform}/{MERGED_LEF}")),
        ("GDS_FILES", gds.join(" ")),
        ("LIB_FILES", format!("{BUILD}/lib/cells.lib")),
        ("PLACE_SITE", "asterpad_site".to_string()),
        ("ASTERPAD_ROW_HEIGHT", "4.070".to_string()),
        ("TAP_CELL_NAME", "asterpad__tap_1".to_string()),
        ("FILL_CELLS", "asterpad__fill_1 asterpad__fill_2".to_string()),
        ("TIEHI_CELL_AND_PORT", "asterpad__tie_1 HI".to_string()),
        ("TIELO_CELL_AND_PORT", "asterpad__tie_1 LO".to_string()),
        ("MIN_BUF_CELL_AND_PORTS", "asterpad__buf_2 A X".to_string()),
        ("ABC_DRIVER_CELL", "asterpad__buf_2".to_string()),
        ("CTS_BUF_LIST", "asterpad__buf_2".to_string()),
        ("DONT_USE_CELLS", "asterpad__tap_1 asterpad__fill_1 asterpad__fill_2".to_string()),
        ("MAKE_TRACKS", format!("{platform}/{TRACKS_TCL}")),
        ("TAPCELL_TCL", format!("{platform}/{TAPCELL_TCL}")),
    ];
    let found = exports(&text);
    assert_eq!(found.len(), expected.len(), "{text}");
    for ((name, value), (wanted, wanted_value)) in found.iter().zip(&expected) {
        assert_eq!((name.as_str(), value), (*wanted, wanted_value));
    }

    // Paths under the build folder's variable, and none absolute
    let build = canonical(&views);
    for (name, value) in &found {
        for word in value.split(' ') {
            assert!(!word.starts_with('/'), "{name}: {word}");
            if let Some(path) = word.strip_prefix(&format!("{BUILD}/")) {
                assert!(Path::new(&build).join(path).is_file(), "{name}: {word}");
            }
        }
    }
    let paths = found.iter().filter(|(_, value)| value.starts_with(BUILD)).count();
    assert_eq!(paths, 5, "{text}");
    assert!(!text.contains(&build) && !text.contains(folder.to_string_lossy().as_ref()), "{text}");
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn second_run_rewrites_the_same_files() {
    let folder = scratch("twice");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let out = views.join("platform");
    let run = || {
        let written = platform(&subset(), &views, &liberty, &out).expect("a platform");
        written.iter().map(|path| fs::read_to_string(path).expect("a written file")).collect::<Vec<_>>()
    };
    assert_eq!(run(), run());
    fs::remove_dir_all(&folder).expect("scratch removed");
}

// ------------------------------------------------------------------------------
// cells.mk and the build folder
// ------------------------------------------------------------------------------

// make reads cells.mk with ASTERPAD_BUILD as given, or unset
fn read_cells_mk(folder: &Path, cells_mk: &Path, build: Option<&str>) -> Output {
    let makefile = folder.join("read.mk");
    let rules = format!("include {}\nshow:\n\t@echo $(SC_LEF) $(LIB_FILES)\n", text(cells_mk));
    fs::write(&makefile, rules).expect("a makefile");
    let mut make = Command::new("make");
    make.args(["-s", "-f", text(&makefile), "show"]);
    for variable in ["ASTERPAD_BUILD", "MAKEFLAGS", "MFLAGS", "MAKELEVEL"] {
        make.env_remove(variable);
    }
    if let Some(value) = build {
        make.arg(format!("ASTERPAD_BUILD={value}"));
    }
    make.output().expect("make runs")
}

#[test]
fn cells_mk_reads_the_build_folder_that_make_gives() {
    let folder = scratch("make_reads");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let out = views.join("platform");
    platform(&subset(), &views, &liberty, &out).expect("a platform");

    // A copy of the build folder reads its own files
    let copy = folder.join("copy");
    fs::rename(&views, &copy).expect("the build folder moved");
    let build = canonical(&copy);
    let result = read_cells_mk(&folder, &copy.join("platform").join(CELLS_MK), Some(&build));
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let shown = String::from_utf8_lossy(&result.stdout).into_owned();
    assert_eq!(shown.trim(), format!("{build}/platform/{MERGED_LEF} {build}/lib/cells.lib"));
    for path in shown.split_whitespace() {
        assert!(Path::new(path).is_file(), "{path}");
    }

    // No build folder, or one that make would misread
    for (value, expected) in [
        (None, "ASTERPAD_BUILD is not set"),
        (Some(""), "ASTERPAD_BUILD is not set"),
        (Some("build"), "ASTERPAD_BUILD must be an absolute path, not \"build\""),
        (Some("/one /two"), "ASTERPAD_BUILD must be one path without spaces"),
    ] {
        let result = read_cells_mk(&folder, &copy.join("platform").join(CELLS_MK), value);
        let message = String::from_utf8_lossy(&result.stderr);
        assert_eq!(result.status.code(), Some(2), "{value:?}: {message}");
        assert!(message.contains(expected) && result.stdout.is_empty(), "{value:?}: {message}");
    }
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn platform_folder_may_be_the_views_folder() {
    let folder = scratch("platform_in_views");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    platform(&subset(), &views, &liberty, &views).expect("a platform");
    let found = exports(&fs::read_to_string(views.join(CELLS_MK)).expect("cells.mk"));
    let lef = found.iter().find(|(name, _)| name == "SC_LEF").expect("SC_LEF");
    assert_eq!(lef.1, format!("{BUILD}/{MERGED_LEF}"));
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn platform_folder_outside_the_views_folder_fails() {
    let folder = scratch("platform_outside");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let beside = folder.join(format!("{}_beside", views.file_name().unwrap().to_string_lossy())).join("platform");
    for out in [folder.join("platform"), beside] {
        let error = platform(&subset(), &views, &liberty, &out).expect_err("an error").to_string();
        assert!(error.contains("the platform folder") && error.contains("lies outside the views folder"), "{error}");
        assert!(error.contains("$(ASTERPAD_BUILD)"), "{error}");
        assert!(!out.exists(), "a failed run made {}", out.display());
    }
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn liberty_outside_the_views_folder_fails() {
    let folder = scratch("liberty_outside");
    let views = views(&folder, &subset());
    let out = views.join("platform");
    let error = platform(&subset(), &views, &case("cells.lib"), &out).expect_err("an error").to_string();
    assert!(error.contains("the Liberty file") && error.contains("lies outside the views folder"), "{error}");
    assert!(!out.exists());
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn liberty_name_that_make_would_split_fails() {
    let folder = scratch("liberty_spaced");
    let views = views(&folder, &subset());
    let liberty = views.join("lib/two words.lib");
    fs::create_dir_all(views.join("lib")).expect("a lib folder");
    fs::copy(case("cells.lib"), &liberty).expect("a case copied");
    let out = views.join("platform");
    let error = platform(&subset(), &views, &liberty, &out).expect_err("an error").to_string();
    assert!(error.contains("make cannot carry the path \"lib/two words.lib\""), "{error}");
    assert!(!out.exists());
    fs::remove_dir_all(&folder).expect("scratch removed");
}

// ------------------------------------------------------------------------------
// LEF that cannot be merged
// ------------------------------------------------------------------------------

#[test]
fn missing_cell_lef_fails() {
    let folder = scratch("missing_lef");
    let views = views(&folder, &subset());
    let path = lef(&views, "asterpad__tie_1");
    fs::remove_file(&path).expect("a LEF removed");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__tie_1") && error.contains(&path.display().to_string()), "{error}");
}

#[test]
fn lef_without_the_macro_fails() {
    let folder = scratch("no_macro");
    let views = views(&folder, &subset());
    let path = lef(&views, "asterpad__inv_1");
    fs::copy(case("no_macro.lef"), &path).expect("a case copied");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("no MACRO asterpad__inv_1 block") && error.contains(&path.display().to_string()), "{error}");
}

#[test]
fn lef_without_the_end_fails() {
    let folder = scratch("no_end");
    let views = views(&folder, &subset());
    let path = lef(&views, "asterpad__inv_1");
    fs::copy(case("no_end.lef"), &path).expect("a case copied");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("no END asterpad__inv_1") && error.contains(&path.display().to_string()), "{error}");
}

#[test]
fn lef_with_other_units_fails() {
    let folder = scratch("other_units");
    let views = views(&folder, &subset());
    let path = lef(&views, "asterpad__inv_1");
    fs::copy(case("other_units.lef"), &path).expect("a case copied");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__inv_1") && error.contains("header"), "{error}");
}

#[test]
fn missing_site_lef_fails() {
    let folder = scratch("no_site_lef");
    let views = views(&folder, &subset());
    fs::remove_file(lef(&views, "asterpad_site")).expect("the site LEF removed");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("site LEF"), "{error}");
}

#[test]
fn site_lef_without_the_double_site_fails() {
    let folder = scratch("single_site");
    let views = views(&folder, &subset());
    fs::copy(case("single_site.lef"), lef(&views, "asterpad_site")).expect("a case copied");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("no SITE asterpad_site_dbl block"), "{error}");
}

// ------------------------------------------------------------------------------
// LEF pins against the Liberty file
// ------------------------------------------------------------------------------

#[test]
fn lef_without_the_output_pin_fails() {
    let folder = scratch("no_output_pin");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let path = lef(&views, "asterpad__inv_1");
    fs::copy(case("no_output_pin.lef"), &path).expect("a case copied");
    let error = failure(&folder, &views, &liberty);
    assert!(error.contains("asterpad__inv_1: the LEF") && error.contains("has no PIN Y"), "{error}");
    assert!(error.contains(text(&path)) && error.contains(text(&liberty)), "{error}");
}

// Synthesis reads only the Liberty file and would leave B unconnected.
#[test]
fn lef_with_a_pin_that_liberty_lacks_fails() {
    let folder = scratch("extra_pin");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let path = lef(&views, "asterpad__inv_1");
    fs::copy(case("extra_pin.lef"), &path).expect("a case copied");
    let error = failure(&folder, &views, &liberty);
    assert!(error.contains("asterpad__inv_1: PIN B of the LEF") && error.contains(text(&path)), "{error}");
    assert!(error.contains("no pin or pg_pin group"), "{error}");
}

#[test]
fn liberty_without_a_supply_pin_fails() {
    let folder = scratch("no_pg_pin");
    let views = views(&folder, &subset());
    let whole = fs::read_to_string(case("cells.lib")).expect("a case");
    let line = "        pg_pin (VPB) { pg_type : nwell; }\n";
    assert!(whole.contains(line));
    let path = views.join("lib/no_pg_pin.lib");
    fs::create_dir_all(views.join("lib")).expect("a lib folder");
    fs::write(&path, whole.replacen(line, "", 1)).expect("a Liberty file");
    let error = failure(&folder, &views, &path);
    assert!(error.contains("asterpad__buf_2: PIN VPB of the LEF") && error.contains("no_pg_pin.lib"), "{error}");
}

// ------------------------------------------------------------------------------
// GDS
// ------------------------------------------------------------------------------

#[test]
fn missing_gds_fails() {
    let folder = scratch("missing_gds");
    let views = views(&folder, &subset());
    fs::remove_file(views.join("gds/asterpad__fill_2.gds")).expect("a GDS removed");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__fill_2: no GDS at"), "{error}");
}

#[test]
fn empty_gds_fails() {
    let folder = scratch("empty_gds");
    let views = views(&folder, &subset());
    fs::write(views.join("gds/asterpad__buf_2.gds"), b"").expect("an empty GDS");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__buf_2") && error.contains("empty"), "{error}");
}

#[test]
fn text_named_gds_fails() {
    let folder = scratch("text_gds");
    let views = views(&folder, &subset());
    let path = views.join("gds/asterpad__inv_1.gds");
    fs::write(&path, TEXT_GDS).expect("a text file named .gds");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__inv_1: gds21 cannot read the GDS") && error.contains(text(&path)), "{error}");
}

#[test]
fn gds_cut_short_fails() {
    let folder = scratch("cut_gds");
    let views = views(&folder, &subset());
    let path = views.join("gds/asterpad__tie_1.gds");
    let bytes = fs::read(&path).expect("a GDS");
    fs::write(&path, &bytes[..bytes.len() - 4]).expect("a cut GDS");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__tie_1: gds21 cannot read the GDS"), "{error}");
}

#[test]
fn gds_of_another_cell_fails() {
    let folder = scratch("other_gds");
    let views = views(&folder, &subset());
    fs::copy(views.join("gds/asterpad__buf_2.gds"), views.join("gds/asterpad__inv_1.gds")).expect("a GDS copied");
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("asterpad__inv_1: the GDS") && error.contains("holds no structure"), "{error}");
}

// Rewrites one cell's GDS through gds21
fn edit_gds(views: &Path, cell: &str, edit: impl FnOnce(&mut GdsLibrary)) {
    let path = gds(views, cell);
    let mut library = GdsLibrary::open(&path).expect("a GDS");
    edit(&mut library);
    library.save(&path).expect("a GDS saved");
}

fn structure<'a>(library: &'a mut GdsLibrary, name: &str) -> &'a mut GdsStruct {
    library.structs.iter_mut().find(|found| found.name == name).expect("the cell's structure")
}

fn rectangle(layer: i16, datatype: i16, (left, bottom, right, top): (i32, i32, i32, i32)) -> GdsElement {
    let xy = GdsPoint::vec(&[(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]);
    GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() })
}

fn label(layer: i16, texttype: i16, (x, y): (i32, i32)) -> GdsElement {
    let xy = GdsPoint::new(x, y);
    GdsElement::GdsTextElem(GdsTextElem { string: "A".to_string(), layer, texttype, xy, ..Default::default() })
}

#[test]
fn empty_structure_fails() {
    let folder = scratch("empty_structure");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let path = gds(&views, "asterpad__inv_1");
    let original = fs::read(&path).expect("a GDS");
    let labels_only = |element: &GdsElement| matches!(element, GdsElement::GdsTextElem(_));
    for keep in [&(|_: &GdsElement| false) as &dyn Fn(&GdsElement) -> bool, &labels_only] {
        fs::write(&path, &original).expect("the GDS restored");
        edit_gds(&views, "asterpad__inv_1", |library| structure(library, "asterpad__inv_1").elems.retain(keep));
        let error = failure(&folder, &views, &liberty);
        assert!(error.contains("asterpad__inv_1: the structure in the GDS"), "{error}");
        assert!(error.contains("holds no shape"), "{error}");
        assert!(error.contains(text(&path)), "{error}");
    }
}

#[test]
fn gds_that_cannot_be_read_in_full_fails() {
    let folder = scratch("gds_unread");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let path = gds(&views, "asterpad__inv_1");
    let original = fs::read(&path).expect("a GDS");
    let placed = |library: &mut GdsLibrary| {
        let name = "asterpad__inv_1".to_string();
        let reference = GdsStructRef { name, xy: GdsPoint::new(0, 0), ..Default::default() };
        structure(library, "asterpad__inv_1").elems.push(GdsElement::GdsStructRef(reference));
    };
    let twice = |library: &mut GdsLibrary| {
        let copy = structure(library, "asterpad__inv_1").clone();
        library.structs.push(copy);
    };
    let unitless = |library: &mut GdsLibrary| library.units = GdsUnits::new(1e-3, 0.0);
    for (edit, expected) in [
        (&placed as &dyn Fn(&mut GdsLibrary), "placed structures are not read"),
        (&twice, "holds 2 structures of that name"),
        (&unitless, "gives a database unit of 0 m"),
    ] {
        fs::write(&path, &original).expect("the GDS restored");
        edit_gds(&views, "asterpad__inv_1", edit);
        let error = failure(&folder, &views, &liberty);
        assert!(error.contains("asterpad__inv_1: the GDS") && error.contains(expected), "{error}");
    }
}

// inv_1 is 1440 by 4070 nm. The row template draws nwell and HVI 330 nm past
// the sides, nwell 475 nm above and HVI 420 nm below, and any layer may reach
// the 240 nm of half a rail past the top and bottom.
#[test]
fn shapes_past_the_outline_fail_just_past_each_limit() {
    let folder = scratch("outline");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let path = gds(&views, "asterpad__inv_1");
    let original = fs::read(&path).expect("a GDS");
    let out = views.join("platform");
    let cases = [
        (rectangle(67, 20, (1270, 1000, 1440, 1170)), None),
        (rectangle(67, 20, (1275, 1000, 1445, 1170)), Some("a shape on li1 from (1275, 1000) to (1445, 1170) nm")),
        (rectangle(67, 20, (1275, 1000, 1445, 1170)), Some("reaches 5 nm past the right side")),
        (rectangle(64, 20, (-330, 2000, 0, 2500)), None),
        (rectangle(64, 20, (-335, 2000, 0, 2500)), Some("reaches 335 nm past the left side")),
        (rectangle(64, 20, (0, 2000, 1440, 4545)), None),
        (rectangle(64, 20, (0, 2000, 1440, 4550)), Some("reaches 480 nm past the top")),
        (rectangle(75, 20, (0, -420, 1440, 0)), None),
        (rectangle(75, 20, (0, -425, 1440, 0)), Some("a shape on hvi")),
        (rectangle(65, 44, (0, -240, 480, 0)), None),
        (rectangle(65, 44, (0, -245, 480, 0)), Some("reaches 245 nm past the bottom")),
        (rectangle(66, 20, (0, 4070, 480, 4310)), None),
        (rectangle(66, 20, (0, 4070, 480, 4315)), Some("a shape on poly")),
        (label(67, 5, (1440, 2000)), None),
        (label(67, 5, (1445, 2000)), Some("a label on li1.label")),
    ];
    for (element, expected) in cases {
        fs::write(&path, &original).expect("the GDS restored");
        let added = element.clone();
        edit_gds(&views, "asterpad__inv_1", |library| structure(library, "asterpad__inv_1").elems.push(added));
        let result = platform(&subset(), &views, &liberty, &out);
        match expected {
            None => assert!(result.is_ok(), "{element:?}: {}", result.expect_err("an error")),
            Some(expected) => {
                let error = result.expect_err("an error").to_string();
                assert!(error.starts_with("platform: asterpad__inv_1: ") && error.contains(expected), "{error}");
                let named = text(&lef(&views, "asterpad__inv_1")).to_string();
                assert!(error.contains(text(&path)) && error.contains(&named), "{error}");
            }
        }
    }
    fs::remove_dir_all(&folder).expect("scratch removed");
}

// ORIGIN moves the outline against the GDS, so the rails then cross the side.
#[test]
fn outline_follows_the_lef_origin() {
    let folder = scratch("origin");
    let views = views(&folder, &subset());
    let liberty = liberty_in(&views, &case("cells.lib"));
    let path = lef(&views, "asterpad__inv_1");
    let original = fs::read_to_string(&path).expect("a LEF");
    assert!(original.contains("ORIGIN 0.000 0.000 ;"));
    fs::write(&path, original.replace("ORIGIN 0.000 0.000 ;", "ORIGIN 0.005 0.000 ;")).expect("a moved LEF");
    let error = failure(&folder, &views, &liberty);
    assert!(error.contains("asterpad__inv_1: a shape on"), "{error}");
    assert!(error.contains("reaches 5 nm past the right side"), "{error}");
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn path_that_make_would_split_fails() {
    let folder = scratch("spaced");
    let spaced = folder.join("two words");
    fs::create_dir_all(&spaced).expect("a spaced folder");
    let views = views(&spaced, &subset());
    let error = failure(&folder, &views, &case("cells.lib"));
    assert!(error.contains("make cannot carry"), "{error}");
}

// ------------------------------------------------------------------------------
// Liberty
// ------------------------------------------------------------------------------

#[test]
fn missing_liberty_fails() {
    let folder = scratch("no_liberty");
    let views = views(&folder, &subset());
    let error = failure(&folder, &views, &case("nokit.lib"));
    assert!(error.contains("cannot read the Liberty file") && error.contains("nokit.lib"), "{error}");
}

#[test]
fn liberty_folder_fails() {
    let folder = scratch("liberty_folder");
    let views = views(&folder, &subset());
    let error = failure(&folder, &views, &views);
    assert!(error.contains("cannot read the Liberty file"), "{error}");
}

#[test]
fn liberty_not_text_fails() {
    let folder = scratch("liberty_bytes");
    let views = views(&folder, &subset());
    let path = folder.join("bytes.lib");
    fs::write(&path, [0x6c, 0x69, 0x62, 0xff, 0xfe, 0x00]).expect("a byte file");
    let error = failure(&folder, &views, &path);
    assert!(error.contains("cannot read the Liberty file"), "{error}");
}

#[test]
fn liberty_without_a_cell_fails() {
    let folder = scratch("liberty_cell");
    let views = views(&folder, &subset());
    let error = failure(&folder, &views, &case("missing_cell.lib"));
    assert!(error.starts_with("platform: asterpad__inv_1: no cell group"), "{error}");
}

#[test]
fn liberty_without_a_library_fails() {
    let folder = scratch("liberty_library");
    let views = views(&folder, &subset());
    let error = failure(&folder, &views, &case("no_library.lib"));
    assert!(error.contains("no library group"), "{error}");
}

#[test]
fn liberty_with_an_open_comment_fails() {
    let folder = scratch("liberty_comment");
    let views = views(&folder, &subset());
    let path = folder.join("open.lib");
    let text = fs::read_to_string(case("cells.lib")).expect("a case") + "/* never closed\n";
    fs::write(&path, text).expect("a garbled Liberty file");
    let error = failure(&folder, &views, &path);
    assert!(error.contains("open.lib: liberty-io cannot read it"), "{error}");
}

// The whole file is read, and nothing may follow the library group.
#[test]
fn liberty_cut_short_fails() {
    let folder = scratch("liberty_cut");
    let views = views(&folder, &subset());
    let path = folder.join("cut.lib");
    let text = fs::read(repository().join(TT_LIBERTY)).expect("the committed Liberty file");
    fs::write(&path, &text[..text.len() - 200]).expect("a cut Liberty file");
    let error = failure(&folder, &views, &path);
    assert!(error.contains("cut.lib: liberty-io cannot read it"), "{error}");
}

#[test]
fn liberty_with_text_after_its_library_fails() {
    let folder = scratch("liberty_after");
    let views = views(&folder, &subset());
    let whole = fs::read_to_string(case("cells.lib")).expect("a case");
    for (name, after, expected) in [
        ("brace.lib", "}\n", "closes a group that it never opened"),
        ("second.lib", "library (other) { }\n", "2 library groups"),
        ("attribute.lib", "delay_model : table_lookup ;\n", "outside its library group"),
    ] {
        let path = folder.join(name);
        fs::write(&path, whole.clone() + after).expect("a Liberty file");
        let error = failure(&folder, &views, &path);
        assert!(error.contains(name) && error.contains(expected), "{error}");
    }
}

// ------------------------------------------------------------------------------
// The command
// ------------------------------------------------------------------------------

fn command(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_asterpad-cells")).args(arguments).output().expect("the command runs")
}

fn text(path: &Path) -> &str {
    path.to_str().expect("a UTF-8 path")
}

#[test]
fn command_writes_the_platform_of_the_catalogue() {
    let folder = scratch("command");
    let views = views(&folder, CATALOGUE);
    let out = views.join("platform");
    let liberty = liberty_in(&views, &repository().join(TT_LIBERTY));
    let result = command(&["--platform", text(&out), "--views", text(&views), "--liberty", text(&liberty)]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let mk = fs::read_to_string(out.join(CELLS_MK)).expect("cells.mk");
    let found = exports(&mk);
    let gds = found.iter().find(|(name, _)| name == "GDS_FILES").expect("GDS_FILES");
    assert_eq!(gds.1.split(' ').count(), CATALOGUE.len());
    let macros = geometry::lef::read_macros(&out.join(MERGED_LEF)).expect("a readable LEF");
    assert_eq!(macros.iter().map(|found| found.name.as_str()).collect::<Vec<_>>(), catalog::names());
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn command_fails_with_status_one() {
    let folder = scratch("command_failure");
    let views = views(&folder, CATALOGUE);
    let out = folder.join("platform");
    let liberty = case("nokit.lib");
    let result = command(&["--platform", text(&out), "--views", text(&views), "--liberty", text(&liberty)]);
    assert_eq!(result.status.code(), Some(1));
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.starts_with("asterpad-cells: ") && message.contains("nokit.lib"), "{message}");
    assert!(!out.exists());
}

#[test]
fn command_refuses_bad_platform_arguments() {
    for arguments in [
        vec!["--platform"],
        vec!["--platform", "a"],
        vec!["--platform", "a", "--views", "v"],
        vec!["--platform", "a", "--liberty", "l"],
        vec!["--platform", "a", "--views", "v", "--liberty"],
        vec!["--platform", "a", "--views", "v", "--liberty", "l", "asterpad__inv_1"],
        vec!["--platform", "a", "--platform", "b", "--views", "v", "--liberty", "l"],
        vec!["--platform", "a", "--out", "b", "--views", "v", "--liberty", "l"],
        vec!["--out", "a", "--views", "v"],
        vec!["--list", "--liberty", "l"],
    ] {
        let result = command(&arguments);
        assert_eq!(result.status.code(), Some(2), "{arguments:?}");
        assert!(
            String::from_utf8_lossy(&result.stderr).contains("asterpad-cells --platform DIR --views BUILD --liberty FILE"),
            "{arguments:?}"
        );
    }
}

// The two inputs that a run once took in, and an output folder under a file
fn command_failure(name: &str, spoil: impl Fn(&Path, &Path) -> PathBuf) -> (String, PathBuf) {
    let folder = scratch(name);
    let views = views(&folder, CATALOGUE);
    let liberty = spoil(&folder, &views);
    let out = folder.join("platform");
    let result = command(&["--platform", text(&out), "--views", text(&views), "--liberty", text(&liberty)]);
    assert_eq!(result.status.code(), Some(1), "{}", String::from_utf8_lossy(&result.stdout));
    assert!(!out.exists(), "a failed run made {}", out.display());
    (String::from_utf8_lossy(&result.stderr).into_owned(), folder)
}

#[test]
fn command_refuses_a_text_gds() {
    let (message, folder) = command_failure("command_text_gds", |_, views| {
        fs::write(views.join("gds/asterpad__dff_1.gds"), TEXT_GDS).expect("a text file named .gds");
        repository().join(TT_LIBERTY)
    });
    assert!(message.contains("asterpad__dff_1: gds21 cannot read the GDS"), "{message}");
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn command_refuses_a_liberty_file_cut_short() {
    let (message, folder) = command_failure("command_cut_liberty", |folder, _| {
        let path = folder.join("cut.lib");
        let text = fs::read(repository().join(TT_LIBERTY)).expect("the committed Liberty file");
        fs::write(&path, &text[..text.len() - 200]).expect("a cut Liberty file");
        path
    });
    assert!(message.contains("cut.lib: liberty-io cannot read it"), "{message}");
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn command_refuses_an_output_folder_under_a_file() {
    let folder = scratch("command_under_file");
    let views = views(&folder, CATALOGUE);
    let plain = folder.join("plain");
    fs::write(&plain, "a file where a folder should be").expect("a file");
    let out = plain.join("platform");
    let liberty = repository().join(TT_LIBERTY);
    let result = command(&["--platform", text(&out), "--views", text(&views), "--liberty", text(&liberty)]);
    assert_eq!(result.status.code(), Some(1));
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.contains(&format!("{} cannot be made", out.display())), "{message}");
    assert_eq!(fs::read_to_string(&plain).expect("the file"), "a file where a folder should be");
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn command_writes_no_file_when_one_cannot_be_placed() {
    let folder = scratch("command_blocked");
    let views = views(&folder, CATALOGUE);
    let out = views.join("platform");
    let blocked = out.join(CELLS_MK);
    fs::create_dir_all(&blocked).expect("a folder where cells.mk goes");
    let liberty = liberty_in(&views, &repository().join(TT_LIBERTY));
    let result = command(&["--platform", text(&out), "--views", text(&views), "--liberty", text(&liberty)]);
    assert_eq!(result.status.code(), Some(1));
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.contains(&format!("{} is a folder", blocked.display())), "{message}");
    let left: Vec<_> = fs::read_dir(&out).expect("the platform folder").map(|entry| entry.expect("an entry").path()).collect();
    assert_eq!(left, [blocked]);
    fs::remove_dir_all(&folder).expect("scratch removed");
}
