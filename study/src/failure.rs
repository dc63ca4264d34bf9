// ------------------------------------------------------------------------------
// failure.rs   ngspice's failure lines, read alike by every runner
// ------------------------------------------------------------------------------

// Lines that end or spoil an analysis, in ngspice 45's own words
const FAILURES: [&str; 17] = [
    "simulation(s) aborted",
    "simulation interrupted",
    "timestep too small",
    "no such command",
    "no such vector",
    "unable to open",
    "undefined parameter",
    "too few parameters",
    "too many parameters",
    "could not find a valid modelname",
    "singular matrix",
    "iteration limit reached",
    "unknown subckt",
    "circuit not parsed",
    "is not a valid",
    "fatal",
    "segmentation fault",
];

// Name of a measure that ngspice reports as failed
pub fn failed_measure(line: &str) -> Option<String> {
    let lower = line.trim().to_ascii_lowercase();
    if let Some(rest) = lower.strip_prefix("error: measure") {
        return rest.split_whitespace().next().map(str::to_string);
    }
    if lower.starts_with("meas") && lower.ends_with("failed!") {
        return lower.split_whitespace().nth(2).map(str::to_string);
    }
    let words: Vec<&str> = lower.split_whitespace().collect();
    if words.len() == 3 && words[1] == "=" && words[2] == "failed" {
        return Some(words[0].to_string());
    }
    None
}

// A failure other than a failed measure, which each reader judges itself
pub fn is_error(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    if failed_measure(line).is_some() {
        return false;
    }
    lower.starts_with("error") || lower.contains("error:") || FAILURES.iter().any(|text| lower.contains(text))
}

// Either kind of failure
pub fn is_failure(line: &str) -> bool {
    is_error(line) || failed_measure(line).is_some()
}

fn lines(text: &str) -> Vec<&str> {
    text.split(['\n', '\r']).map(str::trim).filter(|line| !line.is_empty()).collect()
}

// The first failure, with the line after it when it ends in a colon
pub fn first(text: &str) -> Option<String> {
    let lines = lines(text);
    let at = lines.iter().position(|line| is_failure(line))?;
    let quote = if lines[at].ends_with(':') && at + 1 < lines.len() { format!("{} {}", lines[at], lines[at + 1]) } else { lines[at].to_string() };
    Some(format!("{quote:.200}"))
}

// The first failure, else the last line printed
pub fn quote(text: &str) -> String {
    first(text).unwrap_or_else(|| match lines(text).last() {
        Some(line) => format!("no error printed, last line {line:.160}"),
        None => "no output".to_string(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn aborted_and_interrupted_analyses_are_failures() {
        for line in [
            "doAnalyses: iteration limit reached",
            "dc simulation(s) aborted",
            "tran simulation interrupted",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
            "ERROR: fatal error in ngspice",
            "Error: no such vector v(q)",
        ] {
            assert!(is_error(line), "{line}");
        }
        for line in ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "Reference value :  5.01839e-09", "1 : condition met: stop  after 68", "No. of Data Rows : 68", "bound tran 80 5e-08 68 5E-08 tran1"] {
            assert!(!is_failure(line), "{line}");
        }
    }

    #[test]
    fn failed_measures_are_named() {
        assert_eq!(failed_measure("Error: measure  m0_d1  trig(TRIG) : out of interval"), Some("m0_d1".into()));
        assert_eq!(failed_measure(" meas tran m0_d1 trig v(a) val=5 rise=1 targ v(y) val=1.65 rise=1 failed!"), Some("m0_d1".into()));
        assert_eq!(failed_measure("m0_d1 = failed"), Some("m0_d1".into()));
        assert!(!is_error("m0_d1 = failed") && is_failure("m0_d1 = failed"));
        assert_eq!(failed_measure("m0_d1 = 1e-10"), None);
    }

    #[test]
    fn first_failure_is_quoted_rather_than_the_last_lines() {
        let text = "Note: x\nError: unknown subckt: xdut.xmn y a\n    in line no. 2\n\nError: incomplete or empty netlist\n";
        assert_eq!(first(text).unwrap(), "Error: unknown subckt: xdut.xmn y a");
        let colon = "Error on line 3 or its substitute:\n  m.xdut.mmn y a vgnd nfet\ncould not find a valid modelname\n";
        assert_eq!(first(colon).unwrap(), "Error on line 3 or its substitute: m.xdut.mmn y a vgnd nfet");
        let aborted = "ioff = 1\rdoAnalyses: iteration limit reached\ndc simulation(s) aborted\nioff_m40_pa = 1e-2\n";
        assert_eq!(first(aborted).unwrap(), "doAnalyses: iteration limit reached");
        assert_eq!(first("fine\n"), None);
        assert_eq!(quote(" Reference value :  5.01839e-09\r Reference value :  5.01840e-09\r"), "no error printed, last line Reference value :  5.01840e-09");
        assert_eq!(quote(""), "no output");
        assert!(quote(&format!("Error: {}\n", "x".repeat(500))).len() <= 200);
    }
}
