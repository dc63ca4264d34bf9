// ------------------------------------------------------------------------------
// logic.rs   Liberty functions, input states and timing arcs
// ------------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::catalog::CellSpec;
use crate::error::{fail, Error, Result};

pub type State = BTreeMap<String, bool>;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

// ------------------------------------------------------------------------------
// Parser: ! binds tightest, then ^, then & (or juxtaposition), then |
// ------------------------------------------------------------------------------

struct Parser {
    tokens: Vec<String>,
    at: usize,
    text: String,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(String::as_str)
    }

    fn take(&mut self) -> Option<String> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        token
    }

    fn refuse(&self) -> Error {
        Error::new(format!("cannot read the function {:?}", self.text))
    }

    fn either(&mut self) -> Result<Expr> {
        let mut value = self.both()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.take();
            value = Expr::Or(Box::new(value), Box::new(self.both()?));
        }
        Ok(value)
    }

    fn both(&mut self) -> Result<Expr> {
        let mut value = self.unequal()?;
        while let Some(token) = self.peek() {
            if token == "|" || token == "+" || token == ")" {
                break;
            }
            if token == "&" || token == "*" {
                self.take();
            }
            value = Expr::And(Box::new(value), Box::new(self.unequal()?));
        }
        Ok(value)
    }

    fn unequal(&mut self) -> Result<Expr> {
        let mut value = self.atom()?;
        while self.peek() == Some("^") {
            self.take();
            value = Expr::Xor(Box::new(value), Box::new(self.atom()?));
        }
        Ok(value)
    }

    fn atom(&mut self) -> Result<Expr> {
        let token = self.take().ok_or_else(|| self.refuse())?;
        let mut value = match token.as_str() {
            "!" => Expr::Not(Box::new(self.atom()?)),
            "(" => {
                let inner = self.either()?;
                if self.take().as_deref() != Some(")") {
                    return Err(self.refuse());
                }
                inner
            }
            "0" => Expr::Constant(false),
            "1" => Expr::Constant(true),
            word if word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => Expr::Pin(word.to_string()),
            _ => return Err(self.refuse()),
        };
        while self.peek() == Some("'") {
            self.take();
            value = Expr::Not(Box::new(value));
        }
        Ok(value)
    }
}

fn tokens(text: &str) -> Vec<String> {
    let mut found = Vec::new();
    let mut word = String::new();
    for c in text.chars() {
        if c.is_ascii_alphanumeric() || c == '_' {
            word.push(c);
            continue;
        }
        if !word.is_empty() {
            found.push(std::mem::take(&mut word));
        }
        if !c.is_whitespace() {
            found.push(c.to_string());
        }
    }
    if !word.is_empty() {
        found.push(word);
    }
    found
}

pub fn parse(text: &str) -> Result<Expr> {
    let mut parser = Parser { tokens: tokens(text), at: 0, text: text.to_string() };
    let value = parser.either()?;
    if parser.at != parser.tokens.len() {
        return Err(parser.refuse());
    }
    Ok(value)
}

impl Expr {
    pub fn eval(&self, state: &State) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => match state.get(name) {
                Some(value) => *value,
                None => return fail(format!("the function names {name}, which is no input of the cell")),
            },
            Expr::Not(inner) => !inner.eval(state)?,
            Expr::And(left, right) => left.eval(state)? & right.eval(state)?,
            Expr::Or(left, right) => left.eval(state)? | right.eval(state)?,
            Expr::Xor(left, right) => left.eval(state)? ^ right.eval(state)?,
        })
    }
}

// ------------------------------------------------------------------------------
// States and arcs
// ------------------------------------------------------------------------------

// Input vectors, first input MSB
pub fn states(inputs: &[&str]) -> Vec<State> {
    (0..1usize << inputs.len())
        .map(|bits| {
            inputs
                .iter()
                .enumerate()
                .map(|(index, pin)| (pin.to_string(), bits >> (inputs.len() - 1 - index) & 1 == 1))
                .collect()
        })
        .collect()
}

// Liberty when string
pub fn when(state: &State) -> String {
    state.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }

    pub fn output_rises(self, input_rises: bool) -> bool {
        match self {
            Sense::Positive => input_rises,
            Sense::Negative => !input_rises,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    // Side-input states for the arc
    pub sides: Vec<State>,
}

pub fn arcs(cell: &CellSpec) -> Result<Vec<Arc>> {
    let mut found = Vec::new();
    for output in cell.outputs {
        let function = parse(output.function).map_err(|error| error.context(cell.name))?;
        for input in cell.inputs {
            let others: Vec<&str> = cell.inputs.iter().copied().filter(|pin| pin != input).collect();
            let mut sides = Vec::new();
            let mut senses = Vec::new();
            for side in states(&others) {
                let mut low = side.clone();
                low.insert(input.to_string(), false);
                let mut high = side.clone();
                high.insert(input.to_string(), true);
                let (before, after) = (function.eval(&low)?, function.eval(&high)?);
                if before != after {
                    senses.push(if after { Sense::Positive } else { Sense::Negative });
                    sides.push(side);
                }
            }
            if sides.is_empty() {
                continue;
            }
            if senses.iter().any(|sense| *sense != senses[0]) {
                return fail(format!("{}: {input} to {} is not unate, which the characteriser does not write yet", cell.name, output.name));
            }
            found.push(Arc { input: input.to_string(), output: output.name.to_string(), sense: senses[0], sides });
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalog::{Output, ROW_POWER};

    fn state(pairs: &[(&str, bool)]) -> State {
        pairs.iter().map(|(pin, value)| (pin.to_string(), *value)).collect()
    }

    #[test]
    fn functions_evaluate() {
        let inverter = parse("!A").unwrap();
        assert!(inverter.eval(&state(&[("A", false)])).unwrap());
        assert!(!inverter.eval(&state(&[("A", true)])).unwrap());
        let nand = parse("!(A & B)").unwrap();
        assert!(!nand.eval(&state(&[("A", true), ("B", true)])).unwrap());
        assert!(nand.eval(&state(&[("A", true), ("B", false)])).unwrap());
        assert_eq!(parse("A B").unwrap(), parse("A&B").unwrap());
        assert_eq!(parse("A'").unwrap(), parse("!A").unwrap());
        assert!(parse("1").unwrap().eval(&State::new()).unwrap());
    }

    #[test]
    fn garbled_functions_are_refused() {
        for text in ["", "A &", "(A", "A)", "A # B", "!"] {
            assert!(parse(text).is_err(), "{text:?}");
        }
    }

    #[test]
    fn unknown_pin_is_refused() {
        assert!(parse("B").unwrap().eval(&state(&[("A", true)])).is_err());
    }

    #[test]
    fn states_cover_every_vector() {
        let all = states(&["A", "B"]);
        assert_eq!(all.len(), 4);
        assert_eq!(when(&all[1]), "!A&B");
        assert_eq!(states(&[]).len(), 1);
    }

    #[test]
    fn inverter_arc_is_negative() {
        let cell = crate::catalog::find("asterpad__inv_1").unwrap();
        let found = arcs(cell).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].sense, Sense::Negative);
        assert_eq!(found[0].sides, vec![State::new()]);
    }

    #[test]
    fn side_states_are_those_that_pass_the_input() {
        static OUTPUTS: [Output; 1] = [Output { name: "Y", function: "A & B" }];
        let cell = CellSpec { name: "and2", inputs: &["A", "B"], outputs: &OUTPUTS, power: ROW_POWER, drive_ohms: 1e4, flop: None };
        let found = arcs(&cell).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].sense, Sense::Positive);
        assert_eq!(found[0].sides, vec![state(&[("B", true)])]);
    }

    #[test]
    fn binate_arc_is_refused() {
        static OUTPUTS: [Output; 1] = [Output { name: "Y", function: "A ^ B" }];
        let cell = CellSpec { name: "xor2", inputs: &["A", "B"], outputs: &OUTPUTS, power: ROW_POWER, drive_ohms: 1e4, flop: None };
        assert!(arcs(&cell).is_err());
    }

    #[test]
    fn tie_has_no_arc() {
        assert!(arcs(crate::catalog::find("asterpad__tie_1").unwrap()).unwrap().is_empty());
    }
}
