// ------------------------------------------------------------------------------
// number.rs   SPICE numbers with scale suffixes
// ------------------------------------------------------------------------------

// Suffixes as ngspice reads them, longest first
const SCALES: [(&str, f64); 12] = [
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t", 1e12),
    ("g", 1e9),
    ("k", 1e3),
    ("m", 1e-3),
    ("u", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("a", 1e-18),
    ("", 1.0),
];

// A number, a scale suffix, then letters that ngspice ignores (1e-18s, 1pF)
pub fn parse(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let mantissa_end = mantissa_length(&lower)?;
    let value: f64 = lower[..mantissa_end].parse().ok()?;
    let rest = &lower[mantissa_end..];
    for (suffix, scale) in SCALES {
        if let Some(tail) = rest.strip_prefix(suffix) {
            if tail.chars().all(|c| c.is_ascii_alphabetic()) {
                return Some(value * scale);
            }
        }
    }
    None
}

// Length of the leading number, with an exponent only where digits follow it
pub fn mantissa_length(text: &str) -> Option<usize> {
    let bytes = text.as_bytes();
    let mut at = 0;
    if at < bytes.len() && (bytes[at] == b'+' || bytes[at] == b'-') {
        at += 1;
    }
    let digits_start = at;
    while at < bytes.len() && (bytes[at].is_ascii_digit() || bytes[at] == b'.') {
        at += 1;
    }
    if !bytes[digits_start..at].iter().any(u8::is_ascii_digit) {
        return None;
    }

    if at < bytes.len() && (bytes[at] == b'e' || bytes[at] == b'E') {
        let mut exponent = at + 1;
        if exponent < bytes.len() && (bytes[exponent] == b'+' || bytes[exponent] == b'-') {
            exponent += 1;
        }
        let exponent_digits = exponent;
        while exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
            exponent += 1;
        }
        if exponent > exponent_digits {
            at = exponent;
        }
    }
    Some(at)
}

#[cfg(test)]
mod tests {
    use super::parse;

    fn close(text: &str, expected: f64) {
        let value = parse(text).unwrap_or_else(|| panic!("{text} did not parse"));
        assert!((value / expected - 1.0).abs() < 1e-12, "{text}: {value} against {expected}");
    }

    #[test]
    fn plain_and_exponent() {
        close("1e-18", 1e-18);
        close("1E-18", 1e-18);
        close("1.1e-18", 1.1e-18);
        close("+2.5e-3", 2.5e-3);
        close(".5", 0.5);
    }

    #[test]
    fn suffixes() {
        close("1a", 1e-18);
        close("1f", 1e-15);
        close("1p", 1e-12);
        close("2meg", 2e6);
        close("3m", 3e-3);
        close("1pF", 1e-12);
        close("1e-18s", 1e-18);
    }

    #[test]
    fn garbled() {
        for text in ["", "e-18", "gmin", "{1e-18}", "'1e-18'", "\"1e-18\"", "1e-18*2", "1e-18)"] {
            assert_eq!(parse(text), None, "{text}");
        }
    }
}
