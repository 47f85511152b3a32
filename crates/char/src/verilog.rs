use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        if c.is_whitespace() || (c == '\\' && chars.get(at + 1).is_some_and(|next| *next == '\n' || *next == '\r')) {
            at += 1;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let end = (at + 2..chars.len().saturating_sub(1)).find(|k| chars[*k] == '*' && chars[k + 1] == '/').context("a comment is not closed")?;
            at = end + 2;
        } else if c == '"' {
            let end = (at + 1..chars.len()).find(|k| chars[*k] == '"').context("a string is not closed")?;
            found.push(Token::Text(chars[at + 1..end].iter().collect::<String>().replace("\\\n", "")));
            at = end + 1;
        } else if "(){}:;,".contains(c) {
            found.push(Token::Mark(c));
            at += 1;
        } else {
            let start = at;
            while at < chars.len() && !chars[at].is_whitespace() && !"(){}:;,\"".contains(chars[at]) {
                at += 1;
            }
            found.push(Token::Word(chars[start..at].iter().collect()));
        }
    }
    Ok(found)
}

/// A Liberty group: its kind, names, attributes and subgroups.
#[derive(Debug, Default)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn get(&self, key: &str) -> Option<&str> {
        self.attributes.iter().find(|(name, _)| name == key).and_then(|(_, values)| values.first()).map(String::as_str)
    }

    pub fn all<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

fn word(token: Option<&Token>) -> Result<String> {
    match token {
        Some(Token::Word(text)) | Some(Token::Text(text)) => Ok(text.clone()),
        other => bail!("expected a name or value, found {other:?}"),
    }
}

fn body(list: &[Token], at: &mut usize, group: &mut Group) -> Result<()> {
    loop {
        match list.get(*at) {
            Some(Token::Mark('}')) => {
                *at += 1;
                return Ok(());
            }
            None => bail!("group {} ({}) is not closed", group.kind, group.names.join(", ")),
            _ => {}
        }
        let key = word(list.get(*at))?;
        *at += 1;
        match list.get(*at) {
            Some(Token::Mark(':')) => {
                *at += 1;
                let mut values = vec![word(list.get(*at))?];
                *at += 1;
                // expressions such as "A & B" come unquoted in some files
                while let Some(Token::Word(text)) = list.get(*at) {
                    values[0] = format!("{} {text}", values[0]);
                    *at += 1;
                }
                if list.get(*at) != Some(&Token::Mark(';')) {
                    bail!("attribute {key} does not end with ;");
                }
                *at += 1;
                group.attributes.push((key, values));
            }
            Some(Token::Mark('(')) => {
                *at += 1;
                let mut names = Vec::new();
                while list.get(*at) != Some(&Token::Mark(')')) {
                    match list.get(*at) {
                        Some(Token::Mark(',')) => *at += 1,
                        None => bail!("{key} ( is not closed"),
                        other => {
                            names.push(word(other)?);
                            *at += 1;
                        }
                    }
                }
                *at += 1;
                match list.get(*at) {
                    Some(Token::Mark('{')) => {
                        *at += 1;
                        let mut child = Group { kind: key, names, ..Default::default() };
                        body(list, at, &mut child)?;
                        group.groups.push(child);
                    }
                    Some(Token::Mark(';')) => {
                        *at += 1;
                        group.attributes.push((key, names));
                    }
                    other => bail!("{key} (...) is followed by {other:?}, not {{ or ;"),
                }
            }
            other => bail!("{key} is followed by {other:?}, not : or ("),
        }
    }
}

/// The library group of a Liberty text.
pub fn parse(text: &str) -> Result<Group> {
    let mut list = tokens(text)?;
    list.push(Token::Mark('}'));
    let mut top = Group { kind: "file".into(), ..Default::default() };
    let mut at = 0;
    body(&list, &mut at, &mut top)?;
    if at != list.len() {
        bail!("a group closes that was never opened");
    }
    if !top.attributes.is_empty() {
        bail!("the file holds attributes outside its library group");
    }
    let mut libraries: Vec<Group> = top.groups.into_iter().filter(|group| group.kind == "library").collect();
    if libraries.len() != 1 {
        bail!("the Liberty text holds {} library groups, not one", libraries.len());
    }
    Ok(libraries.remove(0))
}

/// The table entry at the second slew and the second load, in the library's time unit.
fn entry(group: &Group) -> Result<f64> {
    let values = group.get("values").with_context(|| format!("{} has no values", group.kind))?;
    let rows: Vec<Vec<f64>> = group
        .attributes
        .iter()
        .find(|(name, _)| name == "values")
        .map(|(_, rows)| rows.iter().map(|row| row.split(',').map(|number| number.trim().parse::<f64>()).collect::<Result<Vec<_>, _>>()).collect::<Result<Vec<_>, _>>())
        .transpose()
        .map_err(|_| anyhow::anyhow!("{} holds a value that is no number: {values}", group.kind))?
        .unwrap_or_default();
    let row = rows.get(1).or(rows.first()).context("an empty table")?;
    row.get(1).or(row.first()).copied().with_context(|| format!("{} has an empty row", group.kind))
}

fn ports(module: &str) -> Result<Vec<String>> {
    let open = module.find('(').context("the module has no port list")?;
    let close = module[open..].find(')').context("the port list is not closed")? + open;
    let keywords = ["input", "output", "inout", "wire", "reg", "logic", "signed"];
    Ok(module[open + 1..close]
        .split(|c: char| c == ',' || c.is_whitespace())
        .filter(|word| !word.is_empty() && !keywords.contains(word))
        .map(String::from)
        .collect())
}

fn number(value: f64) -> String {
    format!("{value:.4}")
}

/// The model of one cell: the hand-written body with a specify block from the cell's timing arcs.
pub fn model(body_text: &str, liberty: &str, cell: &str, sources: &str) -> Result<String> {
    let modules: Vec<&str> = body_text.split_whitespace().filter(|word| *word == "module").collect();
    if modules.len() != 1 {
        bail!("the body of {cell} holds {} modules, not one", modules.len());
    }
    let start = body_text.find("module").unwrap();
    let name = body_text[start + 6..].split(|c: char| c == '(' || c == '#' || c.is_whitespace()).find(|word| !word.is_empty()).unwrap_or("");
    if name != cell {
        bail!("the body's module is {name}, not {cell}");
    }
    if body_text.contains("specify") {
        bail!("the body of {cell} has a specify block of its own");
    }
    let end = body_text.rfind("endmodule").with_context(|| format!("the body of {cell} has no endmodule"))?;
    let pins = ports(&body_text[start..])?;

    let library = parse(liberty).context("the Liberty does not parse")?;
    let group = library.all("cell").find(|group| group.names.first().map(String::as_str) == Some(cell)).with_context(|| format!("the Liberty has no cell {cell}"))?;
    let mut paths: BTreeMap<(String, String), (Option<f64>, Option<f64>)> = BTreeMap::new();
    for pin in group.all("pin") {
        let output = pin.names.first().context("a pin without a name")?;
        for timing in pin.all("timing") {
            let related = timing.get("related_pin").with_context(|| format!("a timing group of {output} has no related_pin"))?;
            for name in [related, output.as_str()] {
                if !pins.iter().any(|port| port == name) {
                    bail!("{name} of the arc {related} to {output} is no port of module {cell}");
                }
            }
            let rise = timing.all("cell_rise").next().map(entry).transpose()?;
            let fall = timing.all("cell_fall").next().map(entry).transpose()?;
            if rise.is_none() && fall.is_none() {
                bail!("the arc {related} to {output} has no delay table");
            }
            let slot = paths.entry((related.to_string(), output.clone())).or_default();
            slot.0 = [slot.0, rise].into_iter().flatten().reduce(f64::max);
            slot.1 = [slot.1, fall].into_iter().flatten().reduce(f64::max);
        }
    }
    if paths.is_empty() {
        bail!("cell {cell} has no timing arc");
    }

    let mut text = String::new();
    writeln!(text, "// generated by gec verilog from {sources}; do not edit")?;
    writeln!(text, "`timescale 1ns/1ps")?;
    text.push_str(body_text[..end].trim_end());
    writeln!(text, "\n\n  specify")?;
    for ((related, output), (rise, fall)) in &paths {
        let (rise, fall) = (rise.or(*fall).unwrap(), fall.or(*rise).unwrap());
        writeln!(text, "    ({related} => {output}) = ({}, {});", number(rise), number(fall))?;
    }
    writeln!(text, "  endspecify\n")?;
    text.push_str(&body_text[end..]);
    if !text.ends_with('\n') {
        text.push('\n');
    }
    Ok(text)
}
