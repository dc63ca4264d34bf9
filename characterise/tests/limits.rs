// ------------------------------------------------------------------------------
// limits.rs   kit of the limits file
// ------------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::Path;
use std::process::Command;

use characterise::corner::{self, KIT};

const NOKIT: &str = "limits/nokit.limits.toml";
const NO_KIT: &str = "limits/no_kit.limits.toml";

fn refusal(path: &Path) -> String {
    let error = corner::read_corners(path).expect_err("a limits file of no kit of the decks");
    error.0
}

#[test]
fn real_limits_files_are_for_the_kit_of_the_decks() {
    assert_eq!(KIT, "sky130");
    for name in ["signoff/asterpad.limits.toml", "signoff/asterpad_bank.limits.toml"] {
        let corners = corner::read_corners(&common::root().join(name)).unwrap_or_else(|error| panic!("{error}"));
        assert!(corners.iter().any(|corner| corner.name == "tt"), "{name}");
    }
}

#[test]
fn limits_file_of_another_kit_is_refused() {
    let path = common::case(NOKIT);
    let message = refusal(&path);
    assert_eq!(message, format!("{}: kit \"nokit\" is not \"sky130\", the kit of the decks", path.display()));
}

#[test]
fn limits_file_without_a_kit_is_refused() {
    let path = common::case(NO_KIT);
    let message = refusal(&path);
    assert_eq!(message, format!("{} has no kit, and the decks are for kit \"sky130\"", path.display()));
}

// Every mode reads the limits file before its first deck and writes nothing.
#[test]
fn binary_refuses_a_limits_file_of_another_kit_in_every_mode() {
    let folder = common::folder("limits_nokit");
    fs::remove_dir_all(&folder).expect("an old scratch folder removed");
    fs::create_dir_all(&folder).expect("a scratch folder");
    for (mode, limits) in [("", NOKIT), ("", NO_KIT), ("compare", NOKIT), ("path", NOKIT), ("leakage", NOKIT)] {
        let limits = common::case(limits);
        let mut command = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"));
        command.current_dir(common::root()).args([mode].iter().filter(|mode| !mode.is_empty()));
        command.args(["--cells", "asterpad__inv_1", "--corners", "tt", "--jobs", "1"]).arg("--limits").arg(&limits);
        for flag in ["lib", "verilog", "out", "report", "work"] {
            command.arg(format!("--{flag}")).arg(folder.join(flag));
        }
        let output = command.output().expect("asterpad-characterise starts");
        let said = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{mode}: {said}");
        assert!(said.contains(&limits.display().to_string()) && said.contains("kit"), "{mode}: {said}");
        assert_eq!(fs::read_dir(&folder).expect("the scratch folder").count(), 0, "{mode}: a file or folder was written");
    }
}
