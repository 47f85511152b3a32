use anyhow::{bail, Context, Result};
use std::fmt::Write;

// liberty tokens

#[derive(Debug, Clone, PartialEq)]
enum Lexeme {
    Word(String),
    Text(String),
    Mark(char),
}

#[derive(Debug, Clone)]
struct Token {
    lexeme: Lexeme,
    line: usize,
}

fn describe(token: Option<&Token>) -> String {
    match token.map(|token| &token.lexeme) {
        Some(Lexeme::Word(word)) => format!("'{word}'"),
        Some(Lexeme::Text(text)) => format!("\"{text}\""),
        Some(Lexeme::Mark(mark)) => format!("'{mark}'"),
        None => "the end of the file".into(),
    }
}

// a backslash, blanks and a line end join two lines; returns the index after the line end
fn continuation(chars: &[char], at: usize) -> Option<usize> {
    let mut next = at + 1;
    while next < chars.len() && (chars[next] == ' ' || chars[next] == '\t' || chars[next] == '\r') {
        next += 1;
    }
    (chars.get(next) == Some(&'\n')).then_some(next + 1)
}

fn liberty_tokens(text: &str) -> Result<Vec<Token>> {
    const MARKS: &str = "(){}:;,";
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let (mut at, mut line) = (0, 1);
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '\\' {
            at = continuation(&chars, at).with_context(|| format!("line {line}: a backslash that does not end the line"))?;
            line += 1;
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let opened = line;
            at += 2;
            loop {
                match chars.get(at) {
                    None => bail!("line {opened}: a comment is not closed"),
                    Some('*') if chars.get(at + 1) == Some(&'/') => break,
                    Some('\n') => line += 1,
                    _ => {}
                }
                at += 1;
            }
            at += 2;
        } else if c == '"' {
            let opened = line;
            let mut text = String::new();
            at += 1;
            loop {
                match chars.get(at) {
                    None => bail!("line {opened}: a string is not closed"),
                    Some('"') => break,
                    Some('\\') if continuation(&chars, at).is_some() => {
                        at = continuation(&chars, at).unwrap();
                        line += 1;
                        continue;
                    }
                    Some('\n') => {
                        line += 1;
                        text.push('\n');
                    }
                    Some(other) => text.push(*other),
                }
                at += 1;
            }
            found.push(Token { lexeme: Lexeme::Text(text), line: opened });
            at += 1;
        } else if MARKS.contains(c) {
            found.push(Token { lexeme: Lexeme::Mark(c), line });
            at += 1;
        } else {
            let start = at;
            while at < chars.len() && !chars[at].is_whitespace() && !MARKS.contains(chars[at]) && chars[at] != '"' && chars[at] != '\\' {
                at += 1;
            }
            found.push(Token { lexeme: Lexeme::Word(chars[start..at].iter().collect()), line });
        }
    }
    Ok(found)
}

// liberty groups

/// A Liberty group with its simple and complex attributes and its subgroups.
#[derive(Debug, Default)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    pub fn get(&self, name: &str) -> Option<&str> {
        self.attribute(name).and_then(|values| values.first()).map(String::as_str)
    }

    pub fn all<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

fn value(token: Option<&Token>) -> Option<String> {
    match token.map(|token| &token.lexeme) {
        Some(Lexeme::Word(text)) | Some(Lexeme::Text(text)) => Some(text.clone()),
        _ => None,
    }
}

fn is_mark(token: Option<&Token>, mark: char) -> bool {
    matches!(token.map(|token| &token.lexeme), Some(Lexeme::Mark(found)) if *found == mark)
}

fn statements(list: &[Token], at: &mut usize, group: &mut Group, top: bool) -> Result<()> {
    loop {
        let token = list.get(*at);
        if token.is_none() && top {
            return Ok(());
        }
        if token.is_none() {
            bail!("line {}: group {} ({}) is not closed", group.line, group.kind, group.names.join(", "));
        }
        let line = token.unwrap().line;
        if is_mark(token, '}') {
            if top {
                bail!("line {line}: a group closes that was never opened");
            }
            *at += 1;
            return Ok(());
        }
        let Some(Lexeme::Word(name)) = token.map(|token| token.lexeme.clone()) else {
            bail!("line {line}: {} where an attribute or group should start", describe(token));
        };
        *at += 1;
        let next = list.get(*at);
        if is_mark(next, ':') {
            *at += 1;
            let found = value(list.get(*at)).with_context(|| format!("line {line}: attribute {name} has {} as its value", describe(list.get(*at))))?;
            *at += 1;
            if !is_mark(list.get(*at), ';') {
                bail!("line {line}: attribute {name} does not end with ; but meets {}", describe(list.get(*at)));
            }
            *at += 1;
            group.attributes.push((name, vec![found]));
        } else if is_mark(next, '(') {
            *at += 1;
            let mut names = Vec::new();
            if !is_mark(list.get(*at), ')') {
                loop {
                    let item = value(list.get(*at)).with_context(|| format!("line {line}: {} in the list of {name}", describe(list.get(*at))))?;
                    names.push(item);
                    *at += 1;
                    if is_mark(list.get(*at), ',') {
                        *at += 1;
                    } else if is_mark(list.get(*at), ')') {
                        break;
                    } else {
                        bail!("line {line}: the list of {name} meets {}, not , or )", describe(list.get(*at)));
                    }
                }
            }
            *at += 1;
            if is_mark(list.get(*at), '{') {
                *at += 1;
                let mut child = Group { kind: name, names, line, ..Default::default() };
                statements(list, at, &mut child, false)?;
                group.groups.push(child);
            } else if is_mark(list.get(*at), ';') {
                *at += 1;
                group.attributes.push((name, names));
            } else {
                bail!("line {line}: {name} (...) is followed by {}, not {{ or ;", describe(list.get(*at)));
            }
        } else {
            bail!("line {line}: {name} is followed by {}, not : or (", describe(next));
        }
    }
}

/// The library group of a Liberty file.
pub fn parse(text: &str) -> Result<Group> {
    let list = liberty_tokens(text)?;
    let mut file = Group::default();
    let mut at = 0;
    statements(&list, &mut at, &mut file, true)?;
    if let Some((name, _)) = file.attributes.first() {
        bail!("attribute {name} stands outside the library group");
    }
    match file.groups.as_slice() {
        [library] if library.kind == "library" => Ok(file.groups.remove(0)),
        [other] => bail!("line {}: the file holds a {} group, not a library", other.line, other.kind),
        groups => bail!("the file holds {} groups, not exactly one library", groups.len()),
    }
}

// delay tables

fn numbers(text: &str) -> Option<Vec<f64>> {
    text.split(',').map(|number| number.trim().parse::<f64>().ok().filter(|value| value.is_finite())).collect()
}

/// The entry of a delay table at the second input slew and the second output load.
fn entry(library: &Group, table: &Group, arc: &str) -> Result<f64> {
    let at = format!("line {}: {} of the arc {arc}", table.line, table.kind);
    let template_name = table.names.first().with_context(|| format!("{at} names no template"))?;
    let template = if template_name == "scalar" {
        None
    } else {
        let template = library
            .all("lu_table_template")
            .find(|template| template.names.first() == Some(template_name))
            .with_context(|| format!("{at} names template {template_name}, which the library does not define"))?;
        for (variable, wanted) in [("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance")] {
            let found = template.get(variable).unwrap_or("nothing");
            if found != wanted {
                bail!("{at}: template {template_name} has {found} as {variable}, where {wanted} is read");
            }
        }
        Some(template)
    };

    let values = table.attribute("values").with_context(|| format!("{at} has no values"))?;
    let rows: Vec<Vec<f64>> = values.iter().map(|row| numbers(row).with_context(|| format!("{at} holds a row that is not a list of numbers: \"{row}\""))).collect::<Result<_>>()?;
    let index = |name: &str| -> Result<Option<usize>> {
        match table.attribute(name).or_else(|| template.and_then(|template| template.attribute(name))) {
            Some(values) => {
                let list = values.first().and_then(|text| numbers(text)).with_context(|| format!("{at} has an unreadable {name}"))?;
                Ok(Some(list.len()))
            }
            None => Ok(None),
        }
    };
    let (slews, loads) = (index("index_1")?, index("index_2")?);
    if slews.is_some_and(|count| count != rows.len()) {
        bail!("{at} has {} rows for {} slews", rows.len(), slews.unwrap());
    }
    for row in &rows {
        if row.len() != loads.unwrap_or(rows[0].len()) {
            bail!("{at} has a row of {} values for {} loads", row.len(), loads.unwrap_or(rows[0].len()));
        }
    }
    if rows.len() < 2 || rows[0].len() < 2 {
        bail!("{at} is {}x{}, and at least two slews and two loads are needed", rows.len(), rows.first().map_or(0, Vec::len));
    }
    let delay = rows[1][1];
    if delay < 0.0 {
        bail!("{at} gives {delay} at the second slew and load, and a path delay cannot be negative");
    }
    Ok(delay)
}

fn delay(library: &Group, timing: &Group, kind: &str, arc: &str) -> Result<Option<f64>> {
    let tables: Vec<&Group> = timing.all(kind).collect();
    match tables.as_slice() {
        [] => Ok(None),
        [table] => entry(library, table, arc).map(Some),
        _ => bail!("line {}: the timing group of the arc {arc} holds {} {kind} tables", timing.line, tables.len()),
    }
}

// verilog body

#[derive(Debug, Clone, Copy, PartialEq)]
enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, PartialEq)]
enum Piece {
    Word(String),
    Directive(String),
    Mark(char),
}

// directives whose arguments run to the end of the line
const LINE_DIRECTIVES: &[&str] = &["define", "undef", "include", "default_nettype", "timescale", "ifdef", "ifndef", "elsif", "line", "pragma", "unconnected_drive", "begin_keywords"];

fn verilog_pieces(text: &str) -> Result<Vec<(Piece, usize)>> {
    let bytes = text.as_bytes();
    let line = |at: usize| text[..at].matches('\n').count() + 1;
    let identifier = |c: u8| c.is_ascii_alphanumeric() || c == b'_' || c == b'$';
    let mut found = Vec::new();
    let mut at = 0;
    while at < bytes.len() {
        let c = bytes[at];
        if c.is_ascii_whitespace() {
            at += 1;
        } else if text[at..].starts_with("//") {
            at = text[at..].find('\n').map_or(bytes.len(), |end| at + end);
        } else if text[at..].starts_with("/*") {
            at = text[at + 2..].find("*/").map(|end| at + 2 + end + 2).with_context(|| format!("line {}: a comment is not closed", line(at)))?;
        } else if c == b'"' {
            let mut end = at + 1;
            while end < bytes.len() && bytes[end] != b'"' && bytes[end] != b'\n' {
                end += if bytes[end] == b'\\' { 2 } else { 1 };
            }
            if end >= bytes.len() || bytes[end] != b'"' {
                bail!("line {}: a string is not closed", line(at));
            }
            at = end + 1;
        } else if c == b'`' || c == b'\\' || identifier(c) {
            let start = at;
            at += 1;
            if c == b'\\' {
                while at < bytes.len() && !bytes[at].is_ascii_whitespace() {
                    at += 1;
                }
            } else {
                while at < bytes.len() && identifier(bytes[at]) {
                    at += 1;
                }
            }
            let word = text[start..at].to_string();
            if c == b'`' && LINE_DIRECTIVES.contains(&&word[1..]) {
                while at < bytes.len() && (bytes[at] != b'\n' || bytes[at - 1] == b'\\') {
                    at += 1;
                }
            }
            found.push((if c == b'`' { Piece::Directive(word[1..].to_string()) } else { Piece::Word(word) }, start));
        } else {
            let mark = text[at..].chars().next().unwrap();
            found.push((Piece::Mark(mark), at));
            at += mark.len_utf8();
        }
    }
    Ok(found)
}

const NOT_NAMES: &[&str] = &["wire", "reg", "logic", "var", "tri", "signed", "unsigned", "integer", "bit", "supply0", "supply1", "wand", "wor", "uwire"];

fn direction_of(word: &str) -> Option<Direction> {
    match word {
        "input" => Some(Direction::Input),
        "output" => Some(Direction::Output),
        "inout" => Some(Direction::Inout),
        _ => None,
    }
}

// names declared between start and a ; or the closing parenthesis of a port list; a
// direction keyword carries over to the names after it
fn declared(pieces: &[(Piece, usize)], start: usize, ports: &mut Vec<(String, Option<Direction>)>, header: bool) -> Result<usize> {
    let mut at = start;
    let mut direction: Option<Direction> = None;
    let mut name: Option<String> = None;
    let mut skipping = false;
    let (mut square, mut round) = (0usize, 0usize);
    loop {
        let Some((piece, _)) = pieces.get(at) else { bail!("a declaration is not closed") };
        let closing = match piece {
            Piece::Mark(';') if !header => square == 0 && round == 0,
            Piece::Mark(')') if header => square == 0 && round == 0,
            _ => false,
        };
        if closing || (matches!(piece, Piece::Mark(',')) && square == 0 && round == 0) {
            if let Some(found) = name.take() {
                match ports.iter_mut().find(|(port, _)| *port == found) {
                    Some(port) if !header => port.1 = direction,
                    Some(_) => bail!("port {found} is listed twice"),
                    None if header => ports.push((found, direction)),
                    None => bail!("{found} is declared as a port but is not in the port list"),
                }
            }
            skipping = false;
            if closing {
                return Ok(at);
            }
        } else {
            match piece {
                Piece::Mark('[') => square += 1,
                Piece::Mark(']') => square = square.saturating_sub(1),
                Piece::Mark('(') => round += 1,
                Piece::Mark(')') => round = round.saturating_sub(1),
                Piece::Mark('=') => skipping = true,
                Piece::Mark('.') if header => bail!("ports given as .name(expression) are not read"),
                Piece::Word(word) if square == 0 && round == 0 && !skipping => {
                    if let Some(found) = direction_of(word) {
                        direction = Some(found);
                    } else if !NOT_NAMES.contains(&word.as_str()) {
                        name = Some(word.clone());
                    }
                }
                _ => {}
            }
        }
        at += 1;
    }
}

struct Module {
    ports: Vec<(String, Direction)>,
    end: usize,
    indent: String,
}

fn read_module(text: &str, cell: &str) -> Result<Module> {
    let pieces = verilog_pieces(text)?;
    let words = |wanted: &[&str]| pieces.iter().filter(|(piece, _)| matches!(piece, Piece::Word(word) if wanted.contains(&word.as_str()))).count();
    for other in ["primitive", "interface", "package", "program", "class", "config"] {
        if words(&[other]) > 0 {
            bail!("the body holds a {other}, and a model body holds only the module {cell}");
        }
    }
    match words(&["module", "macromodule"]) {
        0 => bail!("the body holds no module"),
        1 => {}
        count => bail!("the body holds {count} modules, and a model body holds only the module {cell}"),
    }
    if words(&["specify", "endspecify"]) > 0 {
        bail!("the body has a specify block of its own, and every delay of the model comes from the Liberty");
    }
    if pieces.iter().any(|(piece, _)| *piece == Piece::Directive("timescale".into())) {
        bail!("the body sets a timescale, which only the generated file states");
    }

    let start = pieces.iter().position(|(piece, _)| matches!(piece, Piece::Word(word) if word == "module" || word == "macromodule")).unwrap();
    if pieces[..start].iter().any(|(piece, _)| !matches!(piece, Piece::Directive(_))) {
        bail!("the body holds text before its module");
    }
    let name = match pieces.get(start + 1) {
        Some((Piece::Word(name), _)) => name.trim_start_matches('\\').to_string(),
        _ => bail!("the body's module has no name"),
    };
    if name != cell {
        bail!("the body's module is {name}, not {cell}");
    }

    // header: parameters, then the port list
    let mut at = start + 2;
    if pieces.get(at).map(|(piece, _)| piece) == Some(&Piece::Mark('#')) {
        let mut depth = 0;
        at += 1;
        loop {
            match pieces.get(at).map(|(piece, _)| piece) {
                Some(Piece::Mark('(')) => depth += 1,
                Some(Piece::Mark(')')) => {
                    depth -= 1;
                    if depth == 0 {
                        break;
                    }
                }
                None => bail!("the parameter list of {cell} is not closed"),
                _ => {}
            }
            at += 1;
        }
        at += 1;
    }
    if pieces.get(at).map(|(piece, _)| piece) != Some(&Piece::Mark('(')) {
        bail!("module {cell} has no port list");
    }
    let mut listed = Vec::new();
    at = declared(&pieces, at + 1, &mut listed, true).with_context(|| format!("the port list of {cell}"))?;
    if pieces.get(at + 1).map(|(piece, _)| piece) != Some(&Piece::Mark(';')) {
        bail!("the port list of {cell} does not end with );");
    }
    at += 2;

    // non-ANSI declarations in the body; tasks and functions declare arguments, not ports
    let mut previous = Piece::Mark(';');
    let mut end = None;
    while let Some((piece, offset)) = pieces.get(at) {
        match piece {
            Piece::Word(word) if word == "endmodule" => {
                end = Some((at, *offset));
                break;
            }
            Piece::Word(word) if word == "task" || word == "function" => {
                let closing = Piece::Word(format!("end{word}"));
                at += pieces[at..].iter().position(|(piece, _)| *piece == closing).with_context(|| format!("a {word} of {cell} is not closed"))?;
            }
            Piece::Word(word) if previous == Piece::Mark(';') && direction_of(word).is_some() => {
                at = declared(&pieces, at, &mut listed, false).with_context(|| format!("the declarations of {cell}"))?;
            }
            _ => {}
        }
        previous = pieces[at].0.clone();
        at += 1;
    }
    let (last, end) = end.with_context(|| format!("module {cell} has no endmodule"))?;
    let mut trailing = &pieces[last + 1..];
    if let [(Piece::Mark(':'), _), (Piece::Word(word), _), rest @ ..] = trailing {
        if word.trim_start_matches('\\') == cell {
            trailing = rest;
        }
    }
    if trailing.iter().any(|(piece, _)| !matches!(piece, Piece::Directive(_))) {
        bail!("the body holds text after the endmodule of {cell}");
    }

    let mut ports = Vec::new();
    for (port, direction) in listed {
        let direction = direction.with_context(|| format!("port {port} of module {cell} has no direction"))?;
        ports.push((port, direction));
    }
    if ports.is_empty() {
        bail!("module {cell} has no ports");
    }
    let indent = text[pieces[start].1..end]
        .lines()
        .skip(1)
        .find(|line| line.starts_with([' ', '\t']) && !line.trim().is_empty())
        .map(|line| line[..line.len() - line.trim_start().len()].to_string())
        .unwrap_or_else(|| "    ".into());
    Ok(Module { ports, end, indent })
}

// specify paths

struct PathDelay {
    related: String,
    output: String,
    rise: Option<f64>,
    fall: Option<f64>,
}

fn larger(held: Option<f64>, found: Option<f64>) -> Option<f64> {
    match (held, found) {
        (Some(a), Some(b)) => Some(a.max(b)),
        (a, b) => a.or(b),
    }
}

fn paths(library: &Group, cell: &str, module: &Module) -> Result<Vec<PathDelay>> {
    let groups: Vec<&Group> = library.all("cell").filter(|group| group.names.len() == 1 && group.names[0] == cell).collect();
    let group = match groups.as_slice() {
        [] => bail!("the Liberty has no cell {cell}"),
        [group] => *group,
        _ => bail!("the Liberty holds cell {cell} {} times", groups.len()),
    };
    let port = |name: &str| module.ports.iter().find(|(port, _)| port == name).map(|(_, direction)| *direction);

    let mut found: Vec<PathDelay> = Vec::new();
    for pin in group.all("pin") {
        for output in &pin.names {
            for timing in pin.all("timing") {
                let related = timing.get("related_pin").with_context(|| format!("line {}: a timing group of pin {output} has no related_pin", timing.line))?;
                match port(output) {
                    Some(Direction::Output) | Some(Direction::Inout) => {}
                    Some(Direction::Input) => bail!("line {}: pin {output} has a timing arc but is an input of module {cell}", timing.line),
                    None => bail!("line {}: pin {output} has a timing arc but is no port of module {cell}", timing.line),
                }
                let sources: Vec<&str> = related.split_whitespace().collect();
                if sources.is_empty() {
                    bail!("line {}: a timing group of pin {output} has an empty related_pin", timing.line);
                }
                for source in &sources {
                    match port(source) {
                        Some(Direction::Input) | Some(Direction::Inout) => {}
                        Some(Direction::Output) => bail!("line {}: related pin {source} of the arc {source} to {output} is an output of module {cell}", timing.line),
                        None => bail!("line {}: related pin {source} of the arc {source} to {output} is no port of module {cell}", timing.line),
                    }
                }
                let arc = format!("from {related} to {output}");
                let rise = delay(library, timing, "cell_rise", &arc)?;
                let fall = delay(library, timing, "cell_fall", &arc)?;
                if rise.is_none() && fall.is_none() {
                    bail!("line {}: the arc {arc} has no delay table (cell_rise or cell_fall)", timing.line);
                }
                for source in sources {
                    match found.iter_mut().find(|path| path.related == source && path.output == *output) {
                        Some(path) => {
                            path.rise = larger(path.rise, rise);
                            path.fall = larger(path.fall, fall);
                        }
                        None => found.push(PathDelay { related: source.to_string(), output: output.clone(), rise, fall }),
                    }
                }
            }
        }
    }
    if found.is_empty() {
        bail!("cell {cell} has no timing arc in the Liberty");
    }
    Ok(found)
}

/// A delay in ns to four significant digits.
pub fn significant(value: f64) -> String {
    if value == 0.0 {
        return "0.000".into();
    }
    let scientific = format!("{value:.3e}");
    let exponent: i32 = scientific.split_once('e').and_then(|(_, exponent)| exponent.parse().ok()).unwrap_or(0);
    format!("{value:.*}", (3 - exponent).max(0) as usize)
}

/// The Verilog model of one cell: the hand-written body with a specify block from the
/// typical Liberty inserted before its endmodule.
pub fn model(body: &str, liberty: &str, cell: &str, sources: &str) -> Result<String> {
    if sources.contains('\n') {
        bail!("the sources must fit on the header line");
    }
    let module = read_module(body, cell).with_context(|| format!("the model body of {cell}"))?;
    let library = parse(liberty).context("the Liberty does not parse")?;
    let paths = paths(&library, cell, &module)?;

    let indent = &module.indent;
    let mut text = String::new();
    writeln!(text, "// generated by gec verilog from {sources}; do not edit")?;
    writeln!(text, "`timescale 1ns/1ps")?;
    writeln!(text, "{}", body[..module.end].trim_end())?;
    writeln!(text, "\n{indent}specify")?;
    for path in &paths {
        // an arc with one edge only gives that edge to both, so the delay stays in its tables' range
        let (rise, fall) = (path.rise.or(path.fall).unwrap(), path.fall.or(path.rise).unwrap());
        writeln!(text, "{indent}{indent}({} => {}) = ({}, {});", path.related, path.output, significant(rise), significant(fall))?;
    }
    writeln!(text, "{indent}endspecify")?;
    text.push_str(body[module.end..].trim_end());
    text.push('\n');
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn read(path: &Path) -> String {
        std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    fn case(name: &str) -> String {
        read(&root().join("tests/cases/verilog").join(name))
    }

    fn generated(body: &str, liberty: &str, cell: &str) -> String {
        model(&case(body), &case(liberty), cell, "case files").unwrap_or_else(|error| panic!("{cell}: {error:#}"))
    }

    fn delays(text: &str, related: &str, output: &str) -> (String, String) {
        let start = format!("({related} => {output}) = (");
        let lines: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with(&start)).collect();
        assert_eq!(lines.len(), 1, "one path from {related} to {output} in\n{text}");
        let pair = lines[0].trim().strip_prefix(&start).unwrap().strip_suffix(");").unwrap();
        let (rise, fall) = pair.split_once(", ").unwrap();
        (rise.to_string(), fall.to_string())
    }

    fn pair(rise: &str, fall: &str) -> (String, String) {
        (rise.to_string(), fall.to_string())
    }

    #[test]
    fn delays_keep_four_significant_digits() {
        for (value, text) in [(0.123456, "0.1235"), (0.0456789, "0.04568"), (1.23449, "1.234"), (0.2, "0.2000"), (0.099996, "0.1000"), (12.3456, "12.35"), (0.0, "0.000")] {
            assert_eq!(significant(value), text, "{value}");
        }
    }

    // rows are slews and columns loads in a 3x4 table, so a misread layout picks another entry
    #[test]
    fn two_arc_cell_takes_the_entry_at_the_second_slew_and_load() {
        let text = generated("demo_and2.model.v", "demo_and2.lib", "demo_and2");
        assert_eq!(delays(&text, "A", "Y"), pair("0.1235", "0.04568"));
        assert_eq!(delays(&text, "B", "Y"), pair("1.234", "0.2000"));
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "// generated by gec verilog from case files; do not edit");
        assert_eq!(lines[1], "`timescale 1ns/1ps");
        assert_eq!(lines[2], "module demo_and2 (A, B, Y);");
        assert_eq!(lines[lines.len() - 2], "    endspecify");
        assert_eq!(lines[lines.len() - 1], "endmodule");
        assert_eq!(text.matches("specify").count(), 2);
        assert!(text.contains("    and (Y, A, B);\n"), "{text}");
    }

    #[test]
    fn directives_comments_and_task_arguments_are_no_ports() {
        let body = case("demo_and2_directives.model.v");
        let text = model(&body, &case("demo_and2.lib"), "demo_and2", "case files").unwrap_or_else(|error| panic!("{error:#}"));
        assert_eq!(delays(&text, "A", "Y"), pair("0.1235", "0.04568"));
        let (before, after) = body.split_once("endmodule").unwrap();
        assert!(text.contains(before.trim_end()), "{text}");
        assert!(text.ends_with(&format!("    endspecify\nendmodule{after}")), "{text}");
    }

    #[test]
    fn when_groups_of_one_pair_give_the_larger_delay_of_each_edge() {
        let text = generated("demo_when.model.v", "when.lib", "demo_when");
        // Y: larger rise first, larger fall second; Z: the other way round
        assert_eq!(delays(&text, "A", "Y"), pair("0.3000", "0.4000"));
        assert_eq!(delays(&text, "A", "Z"), pair("0.3100", "0.4300"));
        // W: a rise-only group and a full group; the fall comes from the full group
        assert_eq!(delays(&text, "A", "W"), pair("0.5000", "0.2200"));
    }

    #[test]
    fn one_edge_arc_gives_its_delay_to_both_edges() {
        let text = generated("demo_reset.model.v", "one_edge.lib", "demo_reset");
        assert_eq!(delays(&text, "R", "Q"), pair("0.1500", "0.1500"));
        assert_eq!(delays(&text, "R", "QN"), pair("0.2500", "0.2500"));
    }

    // each line: body, Liberty, cell, then the whole message
    #[test]
    fn refused_cases_fail_with_their_message() {
        let list = case("refused");
        let mut count = 0;
        for line in list.lines().filter(|line| !line.trim().is_empty() && !line.starts_with('#')) {
            let words: Vec<&str> = line.splitn(4, char::is_whitespace).collect();
            let [body, liberty, cell, message] = words[..] else { panic!("unreadable line {line:?}") };
            let error = model(&case(body), &case(liberty), cell, "case files").err().unwrap_or_else(|| panic!("{line}: accepted"));
            assert_eq!(format!("{error:#}"), message.trim(), "{body} {liberty}");
            count += 1;
        }
        assert!(count >= 10, "only {count} refused cases");
    }

    // icarus runs

    const CELLS: [&str; 3] = ["gec_ring_stage_1", "gec_arbiter_latch_1", "gec_puf_bit_1"];

    fn simulate(name: &str, model_text: &str, bench: &Path, timed: bool) -> String {
        let folder = std::env::temp_dir().join(format!("gec-verilog-{}-{name}-{timed}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let model_file = folder.join("model.v");
        std::fs::write(&model_file, model_text).unwrap();
        let program = folder.join("sim");
        let mut compile = Command::new("iverilog");
        compile.arg("-g2012");
        if timed {
            compile.arg("-gspecify");
        }
        let built = compile.arg("-o").arg(&program).arg(&model_file).arg(bench).output().expect("cannot start iverilog");
        let warnings = String::from_utf8_lossy(&built.stderr).to_string();
        assert!(built.status.success() && warnings.is_empty(), "iverilog on {name}:\n{warnings}");
        let ran = Command::new("vvp").arg("-n").arg(&program).output().expect("cannot start vvp");
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(ran.status.success(), "vvp on {name}: {}", String::from_utf8_lossy(&ran.stderr));
        String::from_utf8_lossy(&ran.stdout).to_string()
    }

    fn passed(output: &str) -> bool {
        output.lines().any(|line| line == "PASS") && !output.contains("FAIL")
    }

    fn shipped(cell: &str, body: &Path) -> String {
        let liberty = root().join("lib/gec_typ_1p20V_25C.lib");
        model(&read(body), &read(&liberty), cell, "the test").unwrap_or_else(|error| panic!("{cell}: {error:#}"))
    }

    #[test]
    fn models_from_the_typical_liberty_hold_their_levels_in_icarus() {
        for cell in CELLS {
            let text = shipped(cell, &root().join("cells").join(cell).join(format!("{cell}.model.v")));
            let bench = root().join("tests/cases/verilog").join(format!("{cell}_tb.v"));
            for timed in [false, true] {
                let output = simulate(cell, &text, &bench, timed);
                assert!(passed(&output), "{cell}, specify delays {}:\n{output}", if timed { "on" } else { "off" });
            }
        }
    }

    // the delays of ring_timed.lib are far apart, so the bench sees which edge took which
    #[test]
    fn specify_delays_reach_icarus_as_rise_then_fall() {
        let text = model(&read(&root().join("cells/gec_ring_stage_1/gec_ring_stage_1.model.v")), &case("ring_timed.lib"), "gec_ring_stage_1", "case files").unwrap();
        let output = simulate("ring_timed", &text, &root().join("tests/cases/verilog/ring_timed_tb.v"), true);
        assert!(passed(&output), "{output}");
    }

    #[test]
    fn benches_catch_a_model_that_decides_a_race() {
        let folder = root().join("tests/cases/verilog");
        for (cell, body, wanted) in [
            ("gec_arbiter_latch_1", "arbiter_without_race.model.v", "FAIL T and B rise together: "),
            ("gec_puf_bit_1", "puf_bit_keeps_state.model.v", "FAIL R falls: Q QN are 11, not xx"),
        ] {
            let text = shipped(cell, &folder.join(body));
            let output = simulate(body, &text, &folder.join(format!("{cell}_tb.v")), false);
            assert!(!passed(&output) && output.lines().any(|line| line.starts_with(wanted)), "{body}:\n{output}");
        }
    }
}
