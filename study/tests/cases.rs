// ------------------------------------------------------------------------------
// cases.rs   deck check on the copies of the reference bench
// ------------------------------------------------------------------------------

use std::path::PathBuf;

use study::deck;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/study").join(name)
}

// Deck, whether it passes, and the lines that a failure names
const CASES: [(&str, bool, &[usize]); 27] = [
    ("no_gmin.sp", false, &[35]),
    ("gmin_after_analysis.sp", false, &[35, 36]),
    ("gmin_1e-15.sp", false, &[10]),
    ("gmin_1.1e-18.sp", false, &[10]),
    ("gmin_1e-18.sp", true, &[]),
    ("gmin_star_comment.sp", false, &[36, 10]),
    ("gmin_dollar_comment.sp", false, &[36, 10]),
    ("gmin_semicolon_comment.sp", false, &[36, 10]),
    ("gmin_among_options.sp", true, &[]),
    ("gmin_upper_case.sp", true, &[]),
    ("gmin_option.sp", true, &[]),
    ("gmin_opt.sp", true, &[]),
    ("gmin_continuation.sp", true, &[]),
    ("gmin_control_option.sp", true, &[]),
    ("gmin_control_set.sp", true, &[]),
    ("gmin_after_end.sp", true, &[]),
    ("gmin_dot_option_in_control.sp", true, &[]),
    ("gmin_star_hash.sp", true, &[]),
    ("gmin_overridden.sp", false, &[11]),
    ("gmin_control_overrides.sp", false, &[35]),
    ("gmin_raised_later.sp", false, &[37]),
    ("gmin_no_value.sp", false, &[10, 36]),
    ("gmin_expression.sp", false, &[10, 36]),
    ("gmin_own_include.sp", false, &[11]),
    ("no_title.sp", false, &[1]),
    ("unterminated_control.sp", false, &[22]),
    ("missing.sp", false, &[0]),
];

#[test]
fn every_case_as_ngspice_applies_it() {
    let mut wrong = Vec::new();
    for (name, passes, lines) in CASES {
        let outcome = deck::check_file(&case(name));
        let found: Vec<usize> = outcome.findings.iter().map(|finding| finding.line).collect();
        if outcome.passed() != passes || found != lines {
            wrong.push(format!("{name}: passed {} lines {found:?} {:?}", outcome.passed(), outcome.findings));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn every_failure_names_the_deck() {
    for (name, passes, _) in CASES {
        if !passes {
            for finding in deck::check_file(&case(name)).findings {
                assert!(finding.to_string().contains(name), "{finding}");
            }
        }
    }
}

#[test]
fn reference_bench_passes() {
    let bench = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../benches/reference.sp");
    let outcome = deck::check_file(&bench);
    assert!(outcome.passed(), "{:?}", outcome.findings);
}
