// ------------------------------------------------------------------------------
// lef.rs   cell outline from its LEF abstract
// ------------------------------------------------------------------------------

use std::path::Path;

use crate::error::{fail, read_text, Result};

// Macro width and height, um
pub fn parse_size(text: &str, cell: &str, source: &str) -> Result<(f64, f64)> {
    let words: Vec<&str> = text.split_whitespace().collect();
    let start = words
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
        .ok_or_else(|| crate::Error::new(format!("{source} has no MACRO {cell}")))?;
    let mut at = start + 2;
    while at < words.len() {
        if words[at] == "END" && words.get(at + 1) == Some(&cell) {
            break;
        }
        if words[at] == "SIZE" {
            let field = |offset: usize| words.get(at + offset).copied().unwrap_or("");
            if field(2) != "BY" || field(4) != ";" {
                return fail(format!("{source}: cannot read SIZE of {cell}"));
            }
            let number = |text: &str| text.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0);
            return match (number(field(1)), number(field(3))) {
                (Some(width), Some(height)) => Ok((width, height)),
                _ => fail(format!("{source}: SIZE of {cell} is not two lengths above zero")),
            };
        }
        at += 1;
    }
    fail(format!("{source}: MACRO {cell} has no SIZE"))
}

pub fn area(path: &Path, cell: &str) -> Result<f64> {
    let (width, height) = parse_size(&read_text(path)?, cell, &path.display().to_string())?;
    Ok(width * height)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "VERSION 5.7 ;\nMACRO asterpad__inv_1\n  CLASS CORE ;\n  SIZE 1.44 BY 4.07 ;\n  SITE asterpad_site ;\nEND asterpad__inv_1\nEND LIBRARY\n";

    #[test]
    fn size_is_read() {
        let (width, height) = parse_size(LEF, "asterpad__inv_1", "inv.lef").unwrap();
        assert_eq!((width, height), (1.44, 4.07));
    }

    #[test]
    fn missing_or_garbled_size_is_refused() {
        assert!(parse_size(LEF, "asterpad__tie_1", "inv.lef").is_err());
        assert!(parse_size(&LEF.replace("  SIZE 1.44 BY 4.07 ;\n", ""), "asterpad__inv_1", "inv.lef").is_err());
        assert!(parse_size(&LEF.replace("1.44 BY", "1.44 X"), "asterpad__inv_1", "inv.lef").is_err());
        assert!(parse_size(&LEF.replace("1.44", "-1.44"), "asterpad__inv_1", "inv.lef").is_err());
        assert!(parse_size(&LEF.replace("4.07", "4.o7"), "asterpad__inv_1", "inv.lef").is_err());
    }

    #[test]
    fn missing_file_is_refused() {
        assert!(area(Path::new("no/such/file.lef"), "asterpad__inv_1").is_err());
    }
}
