// ------------------------------------------------------------------------------
// lib.rs   asterpad leakage study and deck check
// ------------------------------------------------------------------------------

pub mod bound;
pub mod deck;
pub mod failure;
pub mod lock;
pub mod number;
pub mod plain;
pub mod process;

use std::fmt;
use std::path::{Path, PathBuf};

// ------------------------------------------------------------------------------
// Findings
// ------------------------------------------------------------------------------

// One failure of a deck, at a line of it (line 0 for the file as a whole)
#[derive(Debug, Clone, PartialEq)]
pub struct Finding {
    pub deck: PathBuf,
    pub line: usize,
    pub message: String,
}

impl Finding {
    pub fn new(deck: &Path, line: usize, message: impl Into<String>) -> Self {
        Finding { deck: deck.to_path_buf(), line, message: message.into() }
    }
}

impl fmt::Display for Finding {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        write!(out, "{}:{}: {}", self.deck.display(), self.line, self.message)
    }
}
