// ------------------------------------------------------------------------------
// platform.rs   flow platform files from the catalogue and the views
// ------------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use cells::catalog::{self, Entry, CATALOGUE};
use cells::platform::{platform, CELLS_MK, MERGED_LEF, TAPCELL_TCL, TRACKS_TCL};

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

// Name and value of each export line
fn exports(text: &str) -> Vec<(String, String)> {
    text.lines()
        .filter(|line| !line.starts_with('#'))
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
    let out = folder.join("platform");
    let written = platform(&subset(), &views, &case("cells.lib"), &out).expect("a platform");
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
    let gds: Vec<String> = SUBSET.iter().map(|name| canonical(&views.join(format!("gds/{name}.gds")))).collect();
    let platform = canonical(&out);
    let expected = [
        ("SC_LEF", format!("{platform}/{MERGED_LEF}")),
        ("GDS_FILES", gds.join(" ")),
        ("LIB_FILES", canonical(&case("cells.lib"))),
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
    for (name, value) in &found {
        if ["SC_LEF", "GDS_FILES", "LIB_FILES", "MAKE_TRACKS", "TAPCELL_TCL"].contains(&name.as_str()) {
            for path in value.split(' ') {
                assert!(Path::new(path).is_absolute() && Path::new(path).is_file(), "{name}: {path}");
            }
        }
    }
    fs::remove_dir_all(&folder).expect("scratch removed");
}

#[test]
fn second_run_rewrites_the_same_files() {
    let folder = scratch("twice");
    let views = views(&folder, &subset());
    let out = folder.join("platform");
    let run = || {
        let written = platform(&subset(), &views, &case("cells.lib"), &out).expect("a platform");
        written.iter().map(|path| fs::read_to_string(path).expect("a written file")).collect::<Vec<_>>()
    };
    assert_eq!(run(), run());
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
    let out = folder.join("platform");
    let liberty = repository().join(TT_LIBERTY);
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
    let out = folder.join("platform");
    let blocked = out.join(CELLS_MK);
    fs::create_dir_all(&blocked).expect("a folder where cells.mk goes");
    let liberty = repository().join(TT_LIBERTY);
    let result = command(&["--platform", text(&out), "--views", text(&views), "--liberty", text(&liberty)]);
    assert_eq!(result.status.code(), Some(1));
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.contains(&format!("{} is a folder", blocked.display())), "{message}");
    let left: Vec<_> = fs::read_dir(&out).expect("the platform folder").map(|entry| entry.expect("an entry").path()).collect();
    assert_eq!(left, [blocked]);
    fs::remove_dir_all(&folder).expect("scratch removed");
}
