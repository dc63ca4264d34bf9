// ------------------------------------------------------------------------------
// block_antenna.rs   routed block's antenna result from its reports
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

fn case(name: &str) -> PathBuf {
    repository().join("tests/cases/block").join(name)
}

fn case_text(name: &str) -> String {
    std::fs::read_to_string(case(name)).expect("a test case")
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("block_antenna").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).expect("clear scratch folder");
    }
    std::fs::create_dir_all(&folder).expect("make scratch folder");
    folder
}

// Exit code, standard output and standard error of antenna.tcl
fn run(report: &Path, global_metrics: &Path, route_metrics: &Path) -> (i32, String, String) {
    let output = Command::new("tclsh")
        .arg(repository().join("block/antenna.tcl"))
        .args([report, global_metrics, route_metrics])
        .output()
        .expect("tclsh, with tcllib's json package, must be on PATH");
    let text = |bytes: &[u8]| String::from_utf8_lossy(bytes).into_owned();
    (output.status.code().unwrap_or(-1), text(&output.stdout), text(&output.stderr))
}

// antenna.tcl with one input written from the text given
fn run_with(test: &str, report: Option<&str>, route_metrics: Option<&str>) -> (i32, String, String) {
    let folder = scratch(test);
    let write = |name: &str, text: Option<&str>, fallback: &str| match text {
        Some(text) => {
            let path = folder.join(name);
            std::fs::write(&path, text).expect("write a variant");
            path
        }
        None => case(fallback),
    };
    let report = write("report.rpt", report, "antenna_two_nets.rpt");
    let route_metrics = write("route.json", route_metrics, "antenna_route.json");
    run(&report, &case("antenna_grt.json"), &route_metrics)
}

// ------------------------------------------------------------------------------
// Clean block
// ------------------------------------------------------------------------------

#[test]
fn clean_block_prints_its_worst_ratio() {
    let (code, output, errors) = run_with("clean", None, None);
    assert_eq!(code, 0, "{errors}");
    assert!(output.contains("antenna grt  0 nets and 0 pins violating, 0 diodes inserted"), "{output}");
    assert!(output.contains("antenna drt  0 nets and 0 pins violating, 0 diodes inserted"), "{output}");
    assert!(
        output.contains("2 nets checked, worst 90.00 of 400.00 (22.5 % of the limit, side area) on beta at met2, pin u2/A"),
        "{output}"
    );
}

// The larger share wins whichever net comes first.
#[test]
fn worst_ratio_is_found_in_either_order() {
    let text = case_text("antenna_two_nets.rpt");
    let start = text.find("Net: beta").expect("net beta");
    let reversed = format!("{}\n{}", &text[start..], &text[..start]);
    let (code, output, errors) = run_with("reversed", Some(&reversed), None);
    assert_eq!(code, 0, "{errors}");
    assert!(output.contains("worst 90.00 of 400.00 (22.5 %") && output.contains("on beta at met2"), "{output}");

    let swapped = text.replace("   40.00", "  140.00");
    let (code, output, errors) = run_with("swapped", Some(&swapped), None);
    assert_eq!(code, 0, "{errors}");
    assert!(output.contains("worst 140.00 of 400.00 (35.0 %") && output.contains("on alpha at met1"), "{output}");
}

// A ratio past its limit is read, and the flow's own count decides.
#[test]
fn violated_mark_is_read() {
    let text = case_text("antenna_two_nets.rpt").replace("  400.00 (Side area) \n      Cumulative area ratio:   90.00", "   80.00 (Side area) (VIOLATED)\n      Cumulative area ratio:   90.00");
    assert!(text.contains("(VIOLATED)"));
    let (code, output, errors) = run_with("violated", Some(&text), None);
    assert_eq!(code, 0, "{errors}");
    assert!(output.contains("worst 90.00 of 80.00 (112.5 %"), "{output}");
}

// ------------------------------------------------------------------------------
// Violations just past zero
// ------------------------------------------------------------------------------

#[test]
fn one_violating_net_or_pin_fails() {
    let metrics = case_text("antenna_route.json");
    for key in ["detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins"] {
        let text = metrics.replace(&format!("\"{key}\": 0"), &format!("\"{key}\": 1"));
        assert_ne!(text, metrics);
        let (code, _, errors) = run_with("one_violation", None, Some(&text));
        assert_eq!(code, 1, "{key}");
        assert!(errors.contains("antenna violations remain after routing"), "{key}: {errors}");
    }
}

// ------------------------------------------------------------------------------
// Missing and garbled inputs
// ------------------------------------------------------------------------------

#[test]
fn garbled_report_fails() {
    let text = case_text("antenna_two_nets.rpt");
    for (variant, message) in [
        (text.replace("Layer: met2", "Layer met2"), "unparsed line"),
        (text.replace("   90.00\n", "   9O.00\n"), "unparsed line"),
        (text.replace("(Side area)", "(Edge area)"), "unparsed line"),
        (text.replace("  Pin:   u1/A (asterpad__inv_1)\n", ""), "unparsed line"),
        (format!("{text}Net: gamma\n  Pin:   u3/A (asterpad__inv_1)\n    Layer: met1\n      Partial area ratio:    1.00\n"), "has no limit"),
        (text.replace("  400.00 (Side area)", "    0.00 (Side area)").replace("    3.00 (Gate area)", "    0.00 (Gate area)"), "no gate area was seen"),
        (String::new(), "no gate area was seen"),
    ] {
        let (code, _, errors) = run_with("garbled_report", Some(&variant), None);
        assert_eq!(code, 1, "{message}");
        assert!(errors.contains(message), "{message}: {errors}");
    }
}

#[test]
fn garbled_metrics_fail() {
    let metrics = case_text("antenna_route.json");
    for (variant, message) in [
        (metrics.replace("detailedroute__antenna_diodes_count", "detailedroute__diodes"), "has no detailedroute__antenna_diodes_count"),
        (metrics.replace("\"detailedroute__antenna__violating__nets\": 0", "\"detailedroute__antenna__violating__nets\": -1"), "as -1"),
        (metrics.replace("\"detailedroute__antenna__violating__pins\": 0", "\"detailedroute__antenna__violating__pins\": \"none\""), "as none"),
        ("{".to_string(), ""),
    ] {
        let (code, _, errors) = run_with("garbled_metrics", None, Some(&variant));
        assert_eq!(code, 1, "{message}");
        assert!(errors.contains("antenna.tcl: ") && errors.contains(message), "{message}: {errors}");
    }
}

#[test]
fn missing_inputs_fail() {
    let folder = scratch("missing");
    let absent = folder.join("absent");
    let report = case("antenna_two_nets.rpt");
    let (global_metrics, route_metrics) = (case("antenna_grt.json"), case("antenna_route.json"));
    for (inputs, name) in [
        ([&absent, &global_metrics, &route_metrics], "report"),
        ([&report, &absent, &route_metrics], "global route metrics"),
        ([&report, &global_metrics, &absent], "route metrics"),
    ] {
        let (code, _, errors) = run(inputs[0], inputs[1], inputs[2]);
        assert_eq!(code, 1, "{name}");
        assert!(errors.contains("absent is missing"), "{name}: {errors}");
    }
    let output = Command::new("tclsh").arg(repository().join("block/antenna.tcl")).output().expect("tclsh must be on PATH");
    assert_eq!(output.status.code(), Some(2));
}
