//! A writer for SMT-LIB2 in the model dialect, and a reader of `name value` solutions.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

#[derive(Default)]
pub struct Model {
    decls: Vec<String>,
    asserts: Vec<String>,
    names: std::collections::HashSet<String>,
}

impl Model {
    pub fn new() -> Model {
        Model::default()
    }

    pub fn bool(&mut self, name: &str) -> String {
        self.declare(name, "Bool")
    }

    pub fn int(&mut self, name: &str, lo: i64, hi: i64) -> String {
        let n = self.declare(name, "Int");
        self.assert(format!("(and (>= {n} {}) (<= {n} {}))", lit(lo), lit(hi)));
        n
    }

    fn declare(&mut self, name: &str, sort: &str) -> String {
        assert!(self.names.insert(name.to_string()), "{name} declared twice");
        self.decls.push(format!("(declare-const {name} {sort})"));
        name.to_string()
    }

    pub fn has(&self, name: &str) -> bool {
        self.names.contains(name)
    }

    pub fn assert(&mut self, term: impl Into<String>) {
        self.asserts.push(term.into());
    }

    pub fn write(&self, path: &Path, title: &str) -> Result<()> {
        std::fs::write(path, self.render(title)).with_context(|| format!("{}: cannot write", path.display()))
    }

    pub fn render(&self, title: &str) -> String {
        let mut text = String::new();
        writeln!(text, "; {title}").unwrap();
        writeln!(text, "(set-logic QF_LIA)").unwrap();
        for d in &self.decls {
            text.push_str(d);
            text.push('\n');
        }
        for a in &self.asserts {
            writeln!(text, "(assert {a})").unwrap();
        }
        text.push_str("(check-sat)\n");
        text
    }
}

pub fn lit(v: i64) -> String {
    if v < 0 {
        format!("(- {})", -v)
    } else {
        v.to_string()
    }
}

pub fn and(terms: &[String]) -> String {
    match terms.len() {
        0 => "true".into(),
        1 => terms[0].clone(),
        _ => format!("(and {})", terms.join(" ")),
    }
}

pub fn or(terms: &[String]) -> String {
    match terms.len() {
        0 => "false".into(),
        1 => terms[0].clone(),
        _ => format!("(or {})", terms.join(" ")),
    }
}

pub fn sum(terms: &[String]) -> String {
    match terms.len() {
        0 => "0".into(),
        1 => terms[0].clone(),
        _ => format!("(+ {})", terms.join(" ")),
    }
}

pub fn b2i(term: &str) -> String {
    format!("(ite {term} 1 0)")
}

/// Solution values, read from the solver shim's `name value` lines.
pub struct Solution {
    pub values: BTreeMap<String, i64>,
}

impl Solution {
    pub fn read(path: &Path) -> Result<Solution> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the solution", path.display()))?;
        let mut values = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() {
                continue;
            }
            let mut parts = line.split_whitespace();
            let (Some(name), Some(value), None) = (parts.next(), parts.next(), parts.next()) else {
                bail!("{}:{}: not a `name value` line", path.display(), index + 1);
            };
            let v = match value {
                "true" => 1,
                "false" => 0,
                _ => value.parse::<i64>().with_context(|| format!("{}:{}: bad value {value}", path.display(), index + 1))?,
            };
            values.insert(name.to_string(), v);
        }
        Ok(Solution { values })
    }

    pub fn get(&self, name: &str) -> Result<i64> {
        self.values.get(name).copied().with_context(|| format!("solution has no value for {name}"))
    }

    pub fn flag(&self, name: &str) -> Result<bool> {
        Ok(self.get(name)? != 0)
    }
}
