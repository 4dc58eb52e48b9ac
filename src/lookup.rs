//! Constraint tables read back from a written library or the kit's, and their table lookup.

use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::BTreeMap;

/// One rise_constraint or fall_constraint table with its indexes.
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintTable {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// rise_constraint or fall_constraint
    pub quantity: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// rows along index_1, columns along index_2
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct WrittenLibrary {
    pub cell: String,
    pub corner: String,
    pub constraints: Vec<ConstraintTable>,
    /// cell_rise and cell_fall tables in the same form, indexed by input transition and load
    pub delays: Vec<ConstraintTable>,
}

impl WrittenLibrary {
    pub fn constraint(&self, pin: &str, related_pin: &str, timing_type: &str, quantity: &str) -> Result<&ConstraintTable> {
        let mut found = self.constraints.iter().filter(|t| {
            t.pin == pin && t.related_pin == related_pin && t.timing_type == timing_type && t.quantity == quantity
        });
        let label = format!("{quantity} of {pin} from {related_pin} ({timing_type}) in {} at {}", self.cell, self.corner);
        let table = found.next().ok_or_else(|| anyhow!("no {label}"))?;
        ensure!(found.next().is_none(), "{label} is given twice");
        Ok(table)
    }
}

struct LookupTemplate {
    variables: (String, String),
    index_1: Option<Vec<f64>>,
    index_2: Option<Vec<f64>>,
}

const DELAY_TABLES: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];
const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];
const CONSTRAINT_FAMILIES: [&str; 4] = ["setup", "hold", "recovery", "removal"];
const DELAY_VARIABLES: (&str, &str) = ("input_net_transition", "total_output_net_capacitance");
const CONSTRAINT_VARIABLES: (&str, &str) = ("constrained_pin_transition", "related_pin_transition");

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Mark(char),
}

impl Token {
    fn describe(&self) -> String {
        match self {
            Token::Word(word) => format!("'{word}'"),
            Token::Quoted(text) => format!("\"{text}\""),
            Token::Mark(mark) => format!("'{mark}'"),
        }
    }
}

/// Tokens of `text` with their line numbers, counted from `first_line`.
fn tokenize(text: &str, first_line: usize) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = first_line;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let start = line;
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            i += 2;
            loop {
                match chars.get(i) {
                    None => bail!("text ends inside a comment begun on line {start}"),
                    Some('*') if chars.get(i + 1) == Some(&'/') => break,
                    Some('\n') => line += 1,
                    Some(_) => {}
                }
                i += 1;
            }
            i += 2;
        } else if c == '\\' {
            // Line continuation: only blanks may stand between the backslash and the newline.
            i += 1;
            while chars.get(i).is_some_and(|c| *c == ' ' || *c == '\t' || *c == '\r') {
                i += 1;
            }
            ensure!(i < chars.len(), "text ends after a backslash on line {start}");
            ensure!(chars[i] == '\n', "line {start}: backslash not at the end of the line");
        } else if c == '"' {
            let end = chars[i + 1..].iter().position(|c| *c == '"' || *c == '\n');
            match end.map(|n| (n, chars[i + 1 + n])) {
                Some((n, '"')) => {
                    tokens.push((Token::Quoted(chars[i + 1..i + 1 + n].iter().collect()), start));
                    i += n + 2;
                }
                Some(_) => bail!("line {start}: quoted text is not closed on its line"),
                None => bail!("text ends inside quoted text begun on line {start}"),
            }
        } else if "(){}:;,".contains(c) {
            tokens.push((Token::Mark(c), start));
            i += 1;
        } else if c.is_ascii_alphanumeric() || "_.+-".contains(c) {
            let n = chars[i..].iter().take_while(|c| c.is_ascii_alphanumeric() || "_.+-".contains(**c)).count();
            tokens.push((Token::Word(chars[i..i + n].iter().collect()), start));
            i += n;
        } else {
            bail!("line {start}: unexpected character '{c}'");
        }
    }
    Ok(tokens)
}

enum Form {
    Simple(String),
    Complex(Vec<String>),
    Group(Vec<String>, Vec<Statement>),
}

struct Statement {
    name: String,
    line: usize,
    form: Form,
}

impl Statement {
    fn heading(&self) -> String {
        match &self.form {
            Form::Group(args, _) | Form::Complex(args) => format!("{} ({})", self.name, args.join(",")),
            Form::Simple(_) => self.name.clone(),
        }
    }

    fn body(&self) -> &[Statement] {
        match &self.form {
            Form::Group(_, body) => body,
            _ => &[],
        }
    }

    /// The one argument of a group or complex attribute.
    fn argument(&self) -> Result<&str> {
        match &self.form {
            Form::Group(args, _) | Form::Complex(args) if args.len() == 1 => Ok(&args[0]),
            _ => bail!("line {}: {} needs exactly one argument", self.line, self.heading()),
        }
    }
}

struct Cursor {
    tokens: Vec<(Token, usize)>,
    position: usize,
}

impl Cursor {
    fn following(&mut self, inside: &str, line: usize) -> Result<(Token, usize)> {
        let token = self.tokens.get(self.position).cloned().ok_or_else(|| anyhow!("text ends inside {inside} begun on line {line}"))?;
        self.position += 1;
        Ok(token)
    }

    fn scalar(&mut self, inside: &str, line: usize) -> Result<String> {
        match self.following(inside, line)? {
            (Token::Word(text) | Token::Quoted(text), _) => Ok(text),
            (token, at) => bail!("line {at}: expected a value in {inside}, found {}", token.describe()),
        }
    }

    /// Statements up to the brace that closes `group`, or to the end of the text at top level.
    fn statements(&mut self, group: Option<(&str, usize)>) -> Result<Vec<Statement>> {
        let mut body = Vec::new();
        loop {
            match (self.tokens.get(self.position).cloned(), group) {
                (None, None) => return Ok(body),
                (None, Some((title, line))) => bail!("text ends inside group {title} opened on line {line}"),
                (Some((Token::Mark('}'), _)), Some(_)) => {
                    self.position += 1;
                    return Ok(body);
                }
                (Some((Token::Mark('}'), at)), None) => bail!("line {at}: '}}' closes no group"),
                (Some((Token::Word(name), line)), _) => {
                    self.position += 1;
                    body.push(self.statement(name, line)?);
                }
                (Some((token, at)), _) => bail!("line {at}: expected an attribute or group name, found {}", token.describe()),
            }
        }
    }

    fn statement(&mut self, name: String, line: usize) -> Result<Statement> {
        let inside = format!("attribute {name}");
        match self.following(&inside, line)? {
            (Token::Mark(':'), _) => {
                let value = self.scalar(&inside, line)?;
                match self.following(&inside, line)? {
                    (Token::Mark(';'), _) => Ok(Statement { name, line, form: Form::Simple(value) }),
                    (token, at) => bail!("line {at}: expected ';' after {name} : {value}, found {}", token.describe()),
                }
            }
            (Token::Mark('('), _) => {
                let mut args = Vec::new();
                if self.tokens.get(self.position).map(|t| &t.0) == Some(&Token::Mark(')')) {
                    self.position += 1;
                } else {
                    loop {
                        args.push(self.scalar(&inside, line)?);
                        match self.following(&inside, line)? {
                            (Token::Mark(','), _) => {}
                            (Token::Mark(')'), _) => break,
                            (token, at) => bail!("line {at}: expected ',' or ')' in {name}, found {}", token.describe()),
                        }
                    }
                }
                match self.following(&inside, line)? {
                    (Token::Mark(';'), _) => Ok(Statement { name, line, form: Form::Complex(args) }),
                    (Token::Mark('{'), _) => {
                        let title = format!("{name} ({})", args.join(","));
                        let body = self.statements(Some((&title, line)))?;
                        Ok(Statement { name, line, form: Form::Group(args, body) })
                    }
                    (token, at) => bail!("line {at}: expected ';' or '{{' after {name} (...), found {}", token.describe()),
                }
            }
            (token, at) => bail!("line {at}: expected ':' or '(' after {name}, found {}", token.describe()),
        }
    }
}

fn groups<'a>(body: &'a [Statement], name: &'static str) -> impl Iterator<Item = &'a Statement> {
    body.iter().filter(move |s| s.name == name && matches!(s.form, Form::Group(..)))
}

fn single_group<'a>(body: &'a [Statement], name: &'static str, owner: &str) -> Result<&'a Statement> {
    let mut found = groups(body, name);
    let group = found.next().ok_or_else(|| anyhow!("no {name} group in {owner}"))?;
    if let Some(other) = found.next() {
        bail!("line {}: a second {name} group in {owner}", other.line);
    }
    Ok(group)
}

fn single_simple<'a>(body: &'a [Statement], name: &str, owner: &str) -> Result<Option<&'a str>> {
    let mut value = None;
    for statement in body.iter().filter(|s| s.name == name) {
        let Form::Simple(text) = &statement.form else {
            bail!("line {}: {name} in {owner} is not a simple attribute", statement.line);
        };
        ensure!(value.is_none(), "line {}: {name} is given twice in {owner}", statement.line);
        value = Some(text.as_str());
    }
    Ok(value)
}

fn parse_number(text: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().map_err(|_| anyhow!("'{}' is not a number", text.trim()))?;
    ensure!(value.is_finite(), "'{}' is not a finite number", text.trim());
    Ok(value)
}

fn parse_list(text: &str) -> Result<Vec<f64>> {
    text.split(',').map(parse_number).collect()
}

fn check_axis(name: &str, index: &[f64]) -> Result<()> {
    ensure!(!index.is_empty(), "{name} is empty");
    ensure!(index.iter().all(|v| v.is_finite()), "{name} holds a non-finite value");
    for pair in index.windows(2) {
        ensure!(pair[0] < pair[1], "{name} is not strictly increasing ({} then {})", pair[0], pair[1]);
    }
    Ok(())
}

/// The index_1 or index_2 list of `owner`, if given, parsed and checked.
fn optional_axis(body: &[Statement], axis: &str, owner: &str) -> Result<Option<Vec<f64>>> {
    let mut found = body.iter().filter(|s| s.name == axis);
    let Some(statement) = found.next() else {
        return Ok(None);
    };
    if let Some(other) = found.next() {
        bail!("line {}: {owner} gives {axis} twice", other.line);
    }
    ensure!(matches!(statement.form, Form::Complex(_)), "line {}: {axis} of {owner} is not a list", statement.line);
    let index = parse_list(statement.argument()?).with_context(|| format!("line {}: {axis} of {owner}", statement.line))?;
    check_axis(&format!("line {}: {axis} of {owner}", statement.line), &index)?;
    Ok(Some(index))
}

/// A template with both variables; its indexes may be left to the tables unless `indexes_required`.
fn read_template(group: &Statement, indexes_required: bool) -> Result<(String, LookupTemplate)> {
    let name = group.argument()?.to_string();
    let owner = format!("template {name} on line {}", group.line);
    let variable = |variable: &str| -> Result<String> {
        let value = single_simple(group.body(), variable, &owner)?.ok_or_else(|| anyhow!("{owner} has no {variable}"))?;
        Ok(value.to_string())
    };
    let axis = |axis: &str| -> Result<Option<Vec<f64>>> {
        let index = optional_axis(group.body(), axis, &format!("template {name}"))?;
        ensure!(index.is_some() || !indexes_required, "line {}: template {name} has no {axis}", group.line);
        Ok(index)
    };
    let template = LookupTemplate { variables: (variable("variable_1")?, variable("variable_2")?), index_1: axis("index_1")?, index_2: axis("index_2")? };
    Ok((name, template))
}

/// Whether a timing type is a setup, hold, recovery or removal check.
fn is_constraint_check(timing_type: &str) -> bool {
    let family = timing_type.strip_suffix("_rising").or_else(|| timing_type.strip_suffix("_falling"));
    family.is_some_and(|f| CONSTRAINT_FAMILIES.contains(&f))
}

/// Which table groups a timing type carries, or an error for a type the writer never gives.
fn expected_tables(timing_type: &str) -> Result<&'static [&'static str]> {
    match timing_type {
        "combinational" | "rising_edge" | "falling_edge" => Ok(&DELAY_TABLES),
        "min_pulse_width" => Ok(&CONSTRAINT_TABLES),
        _ if is_constraint_check(timing_type) => Ok(&CONSTRAINT_TABLES),
        _ => bail!("unknown timing_type {timing_type}"),
    }
}

/// Index_1, index_2 and values of one table group. Index lines inside the group, which
/// only kit libraries (`own_indexes`) may give, take precedence over the template's.
fn read_table_group(table: &Statement, label: &str, template: &LookupTemplate, own_indexes: bool) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>)> {
    let line = table.line;
    let name = table.argument()?;
    let variables = &template.variables;
    let expected = if DELAY_TABLES.contains(&table.name.as_str()) { DELAY_VARIABLES } else { CONSTRAINT_VARIABLES };
    ensure!(
        (variables.0.as_str(), variables.1.as_str()) == expected,
        "line {line}: {label} is on template {name} of {} and {}, not {} and {}",
        variables.0,
        variables.1,
        expected.0,
        expected.1
    );
    let mut rows = None;
    for statement in table.body() {
        let own_index = own_indexes && (statement.name == "index_1" || statement.name == "index_2");
        match (&statement.form, rows.is_some()) {
            (Form::Complex(args), false) if statement.name == "values" => rows = Some(args),
            (Form::Complex(_), _) if own_index => {}
            _ => bail!("line {}: {label} holds an unexpected {}", statement.line, statement.heading()),
        }
    }
    let rows = rows.ok_or_else(|| anyhow!("line {line}: {label} has no values"))?;

    // indexes and where they come from
    let axis = |axis: &str, inherited: &Option<Vec<f64>>| -> Result<(Vec<f64>, String)> {
        if let Some(own) = optional_axis(table.body(), axis, label)? {
            return Ok((own, format!("its {axis}")));
        }
        let inherited = inherited.clone().ok_or_else(|| anyhow!("line {line}: neither {label} nor template {name} gives {axis}"))?;
        Ok((inherited, format!("{axis} of template {name}")))
    };
    let (index_1, origin_1) = axis("index_1", &template.index_1)?;
    let (index_2, origin_2) = axis("index_2", &template.index_2)?;

    ensure!(rows.len() == index_1.len(), "line {line}: {label} has {} rows for {} points of {origin_1}", rows.len(), index_1.len());
    let mut values = Vec::new();
    for (row, text) in rows.iter().enumerate() {
        let parsed = parse_list(text).with_context(|| format!("line {line}: row {row} of {label}"))?;
        ensure!(
            parsed.len() == index_2.len(),
            "line {line}: row {row} of {label} has {} values for {} points of {origin_2}",
            parsed.len(),
            index_2.len()
        );
        values.push(parsed);
    }
    Ok((index_1, index_2, values))
}

/// The one library group of a parsed text.
fn library_group<'a>(top: &'a [Statement], place: &str) -> Result<&'a Statement> {
    let [library] = top else {
        bail!("expected one library group{place}, found {} top-level statements", top.len());
    };
    ensure!(
        library.name == "library" && matches!(library.form, Form::Group(..)),
        "line {}: expected a library group, found {}",
        library.line,
        library.heading()
    );
    Ok(library)
}

/// Cell, corner and every setup, hold, recovery and removal table of text from the
/// Liberty writer.
pub fn read_written_library(text: &str) -> Result<WrittenLibrary> {
    let mut cursor = Cursor { tokens: tokenize(text, 1)?, position: 0 };
    let top = cursor.statements(None)?;

    let library = library_group(&top, "")?;
    let owner = library.heading();
    let corner = single_group(library.body(), "operating_conditions", &owner)?.argument()?.to_string();
    if let Some(default) = single_simple(library.body(), "default_operating_conditions", &owner)? {
        ensure!(default == corner, "default_operating_conditions {default} is not the operating_conditions {corner}");
    }

    // templates
    let mut templates = BTreeMap::new();
    for group in groups(library.body(), "lu_table_template") {
        let (name, template) = read_template(group, true)?;
        ensure!(templates.insert(name.clone(), template).is_none(), "line {}: template {name} is defined twice", group.line);
    }

    // cell, pins and timing groups
    let cell = single_group(library.body(), "cell", &owner)?;
    let cell_name = cell.argument()?.to_string();
    let mut constraints = Vec::new();
    let mut delays = Vec::new();
    for pin in groups(cell.body(), "pin") {
        let pin_name = pin.argument()?;
        for timing in groups(pin.body(), "timing") {
            let owner = format!("timing group of pin {pin_name} on line {}", timing.line);
            let related_pin = single_simple(timing.body(), "related_pin", &owner)?.ok_or_else(|| anyhow!("{owner} has no related_pin"))?;
            let timing_type = single_simple(timing.body(), "timing_type", &owner)?.ok_or_else(|| anyhow!("{owner} has no timing_type"))?;
            let expected = expected_tables(timing_type).with_context(|| owner.clone())?;
            for table in timing.body().iter().filter(|s| matches!(s.form, Form::Group(..))) {
                let label = format!("{} of {pin_name} from {related_pin} ({timing_type})", table.name);
                ensure!(expected.contains(&table.name.as_str()), "line {}: {label} does not belong under that timing_type", table.line);
                let template = table.argument()?;
                let template = templates.get(template).ok_or_else(|| anyhow!("line {}: {label} names unknown template {template}", table.line))?;
                let (index_1, index_2, values) = read_table_group(table, &label, template, false)?;

                // transition and pulse-width tables checked only
                let delay = table.name == "cell_rise" || table.name == "cell_fall";
                if timing_type == "min_pulse_width" || !(delay || CONSTRAINT_TABLES.contains(&table.name.as_str())) {
                    continue;
                }
                if delay { &mut delays } else { &mut constraints }.push(ConstraintTable {
                    pin: pin_name.to_string(),
                    related_pin: related_pin.to_string(),
                    timing_type: timing_type.to_string(),
                    quantity: table.name.clone(),
                    index_1,
                    index_2,
                    values,
                });
            }
        }
    }
    Ok(WrittenLibrary { cell: cell_name, corner, constraints, delays })
}

/// Start, line number and name of each `cell (name) {` heading that stands on a line of its own.
/// Headings are found by line, not by token: a heading-like line inside a comment is taken
/// for one, and reading the cells beside it then fails in the tokenizer.
fn cell_headings(text: &str) -> Vec<(usize, usize, String)> {
    let mut headings = Vec::new();
    let mut start = 0;
    for (number, line) in text.split_inclusive('\n').enumerate() {
        let heading = line.trim().strip_prefix("cell").and_then(|rest| rest.trim_start().strip_prefix('('));
        if let Some((name, "{")) = heading.and_then(|rest| rest.split_once(')')).map(|(name, rest)| (name.trim(), rest.trim())) {
            let name = name.strip_prefix('"').and_then(|n| n.strip_suffix('"')).unwrap_or(name);
            headings.push((start, number + 1, name.to_string()));
        }
        start += line.len();
    }
    headings
}

/// Template `name` from the library header, the text before the first cell.
fn kit_template(header: &str, name: &str) -> Result<LookupTemplate> {
    let mut tokens = tokenize(header, 1)?;
    // The library group stays open past the header; close it so the header parses alone.
    let end = tokens.last().map_or(1, |token| token.1);
    tokens.push((Token::Mark('}'), end));
    let top = Cursor { tokens, position: 0 }.statements(None)?;
    let library = library_group(&top, " before the first cell")?;
    let mut found = groups(library.body(), "lu_table_template").filter(|g| matches!(&g.form, Form::Group(args, _) if args == &[name]));
    let group = found.next().ok_or_else(|| anyhow!("the library header has no template {name}"))?;
    if let Some(other) = found.next() {
        bail!("line {}: template {name} is defined twice", other.line);
    }
    Ok(read_template(group, false)?.1)
}

/// One setup, hold, recovery or removal table of one cell of a kit library, for comparison.
/// Only the header and that cell's group are tokenized; the rest of the file is scanned
/// for cell headings.
pub fn read_kit_constraint(text: &str, cell: &str, pin: &str, related_pin: &str, timing_type: &str, quantity: &str) -> Result<ConstraintTable> {
    ensure!(is_constraint_check(timing_type), "timing_type {timing_type} is not a setup, hold, recovery or removal check");
    ensure!(CONSTRAINT_TABLES.contains(&quantity), "{quantity} is not a rise_constraint or fall_constraint");

    // cell group, up to the next cell heading
    let headings = cell_headings(text);
    let mut named = headings.iter().enumerate().filter(|(_, heading)| heading.2 == cell);
    let (number, &(start, line, _)) = named.next().ok_or_else(|| anyhow!("no cell {cell} in the library"))?;
    if let Some((_, other)) = named.next() {
        bail!("cell {cell} is given twice, on lines {line} and {}", other.1);
    }
    let end = headings.get(number + 1).map_or(text.len(), |next| next.0);
    let owner = format!("cell {cell} on line {line}");
    let mut tokens = tokenize(&text[start..end], line).with_context(|| owner.clone())?;
    if end == text.len() {
        // The library's closing brace follows the last cell.
        let closing = tokens.pop().map(|token| token.0);
        ensure!(closing == Some(Token::Mark('}')), "the library group is not closed after {owner}");
    }
    let top = Cursor { tokens, position: 0 }.statements(None).with_context(|| owner.clone())?;
    let cell_group = top.first().filter(|s| s.name == "cell").ok_or_else(|| anyhow!("no cell group at the heading of {owner}"))?;

    // pin group, listed alone or with others
    let mut pins = groups(cell_group.body(), "pin").filter(|p| matches!(&p.form, Form::Group(names, _) if names.iter().any(|n| n == pin)));
    let pin_group = pins.next().ok_or_else(|| anyhow!("{owner} has no pin {pin}"))?;
    if let Some(other) = pins.next() {
        bail!("line {}: pin {pin} is given twice in {owner}", other.line);
    }

    // timing groups of the check and their tables
    let label = format!("{quantity} of {pin} from {related_pin} ({timing_type}) in {owner}");
    let mut checks = 0;
    let mut tables = Vec::new();
    for timing in groups(pin_group.body(), "timing") {
        let group = format!("timing group of pin {pin} on line {}", timing.line);
        let related = single_simple(timing.body(), "related_pin", &group)?.ok_or_else(|| anyhow!("{group} has no related_pin"))?;
        // Liberty reads a timing group without timing_type as combinational, never a check.
        let kind = single_simple(timing.body(), "timing_type", &group)?;
        if kind == Some(timing_type) && related.split_whitespace().any(|name| name == related_pin) {
            checks += 1;
            tables.extend(timing.body().iter().filter(|s| s.name == quantity));
        }
    }
    ensure!(checks > 0, "pin {pin} of {owner} has no {timing_type} timing group from {related_pin}");
    let table = match tables.as_slice() {
        [] => bail!("no {label}"),
        [table] => *table,
        [first, second, ..] => bail!("{label} is given twice, on lines {} and {}", first.line, second.line),
    };
    ensure!(matches!(table.form, Form::Group(..)), "line {}: {label} is not a table group", table.line);

    let template = kit_template(&text[..headings[0].0], table.argument()?)?;
    let (index_1, index_2, values) = read_table_group(table, &label, &template, true)?;
    Ok(ConstraintTable {
        pin: pin.to_string(),
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        quantity: quantity.to_string(),
        index_1,
        index_2,
        values,
    })
}

/// The interval of `index` that holds `value`, or the end interval outside the index,
/// and the fraction of the way across it.
fn locate(index: &[f64], value: f64) -> (usize, usize, f64) {
    if index.len() == 1 {
        return (0, 0, 0.0);
    }
    let lower = index.partition_point(|p| *p <= value).saturating_sub(1).min(index.len() - 2);
    let fraction = (value - index[lower]) / (index[lower + 1] - index[lower]);
    (lower, lower + 1, fraction)
}

/// Table lookup as OpenSTA does it: bilinear within the table, linear extrapolation
/// from the end intervals outside it. x runs along index_1, y along index_2.
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    check_axis("index_1", index_1)?;
    check_axis("index_2", index_2)?;
    ensure!(values.len() == index_1.len(), "table has {} rows for {} points of index_1", values.len(), index_1.len());
    for (row, columns) in values.iter().enumerate() {
        ensure!(columns.len() == index_2.len(), "row {row} has {} values for {} points of index_2", columns.len(), index_2.len());
        ensure!(columns.iter().all(|v| v.is_finite()), "row {row} holds a non-finite value");
    }
    ensure!(x.is_finite() && y.is_finite(), "lookup at ({x}, {y}) is not at a finite point");

    let (r0, r1, tx) = locate(index_1, x);
    let (c0, c1, ty) = locate(index_2, y);
    Ok((1.0 - tx) * (1.0 - ty) * values[r0][c0]
        + (1.0 - tx) * ty * values[r0][c1]
        + tx * (1.0 - ty) * values[r1][c0]
        + tx * ty * values[r1][c1])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arc::{Arc, Quantity, Role};
    use crate::cell::tests::dfrbp_cell;
    use crate::cell::Edge;
    use crate::corner::tests::typ_header;
    use crate::kit::{Kit, KIT_NAME};
    use crate::liberty::tests::{delay_arcs, pin_caps};
    use crate::liberty::{write_library, LibraryInput};

    const INDEX_1: [f64; 3] = [0.1, 0.3, 0.9];
    const INDEX_2: [f64; 3] = [1.0, 2.0, 5.0];

    fn grid_values() -> Vec<Vec<f64>> {
        vec![vec![10.0, 14.0, 23.0], vec![12.0, 17.0, 29.0], vec![20.0, 26.0, 41.0]]
    }

    fn lookup_at(x: f64, y: f64) -> f64 {
        bilinear(&INDEX_1, &INDEX_2, &grid_values(), x, y).unwrap()
    }

    fn assert_close(value: f64, expected: f64) {
        assert!((value - expected).abs() < 1e-12 * expected.abs().max(1.0), "{value} for {expected}");
    }

    #[test]
    fn bilinear_matches_hand_calculations_on_and_off_the_grid() {
        // first intervals: tx = (0.15 - 0.1) / 0.2 = 0.25, ty = (1.5 - 1) / 1 = 0.5
        assert_close(lookup_at(0.15, 1.5), 0.75 * 0.5 * 10.0 + 0.75 * 0.5 * 14.0 + 0.25 * 0.5 * 12.0 + 0.25 * 0.5 * 17.0);
        assert_close(lookup_at(0.15, 1.5), 12.625);

        // last intervals: tx = (0.75 - 0.3) / 0.6 = 0.75, ty = (4.4 - 2) / 3 = 0.8
        assert_close(lookup_at(0.75, 4.4), 0.25 * 0.2 * 17.0 + 0.25 * 0.8 * 29.0 + 0.75 * 0.2 * 26.0 + 0.75 * 0.8 * 41.0);
        assert_close(lookup_at(0.75, 4.4), 35.15);

        // on the y = 2 grid line: tx = (0.6 - 0.3) / 0.6 = 0.5, ty = 0
        assert_close(lookup_at(0.6, 2.0), 0.5 * 1.0 * 17.0 + 0.5 * 0.0 * 29.0 + 0.5 * 1.0 * 26.0 + 0.5 * 0.0 * 41.0);
        assert_close(lookup_at(0.6, 2.0), 21.5);

        // grid points
        assert_close(lookup_at(0.3, 2.0), 17.0);
        assert_close(lookup_at(0.9, 1.0), 20.0);
    }

    #[test]
    fn bilinear_extrapolates_from_the_end_intervals() {
        // beyond the last index_1: tx = (1.2 - 0.3) / 0.6 = 1.5, ty = (3.5 - 2) / 3 = 0.5
        assert_close(lookup_at(1.2, 3.5), -0.5 * 0.5 * 17.0 + -0.5 * 0.5 * 29.0 + 1.5 * 0.5 * 26.0 + 1.5 * 0.5 * 41.0);
        assert_close(lookup_at(1.2, 3.5), 38.75);

        // below the first index_2: tx = 0.25, ty = (0.5 - 1) / 1 = -0.5
        assert_close(lookup_at(0.15, 0.5), 0.75 * 1.5 * 10.0 + 0.75 * -0.5 * 14.0 + 0.25 * 1.5 * 12.0 + 0.25 * -0.5 * 17.0);
        assert_close(lookup_at(0.15, 0.5), 8.375);
    }

    #[test]
    fn one_point_axis_is_constant_along_it() {
        let values = vec![vec![3.0, 7.0]];
        // ty = (2 - 1) / 2 = 0.5 whatever x is
        for x in [0.0, 0.2, 5.0] {
            assert_close(bilinear(&[0.2], &[1.0, 3.0], &values, x, 2.0).unwrap(), 0.5 * 3.0 + 0.5 * 7.0);
        }
    }

    #[test]
    fn bilinear_refuses_bad_indexes_shapes_and_queries() {
        let values = grid_values();
        let err = bilinear(&[0.1, 0.3, 0.3], &INDEX_2, &values, 0.2, 1.5).unwrap_err();
        assert!(err.to_string().contains("index_1 is not strictly increasing"), "{err}");
        let err = bilinear(&INDEX_1, &[1.0, 5.0, 2.0], &values, 0.2, 1.5).unwrap_err();
        assert!(err.to_string().contains("index_2 is not strictly increasing"), "{err}");
        assert!(bilinear(&[], &INDEX_2, &[], 0.2, 1.5).unwrap_err().to_string().contains("index_1 is empty"));

        let mut short = grid_values();
        short[2].pop();
        let err = bilinear(&INDEX_1, &INDEX_2, &short, 0.2, 1.5).unwrap_err();
        assert!(err.to_string().contains("row 2 has 2 values for 3 points"), "{err}");
        assert!(bilinear(&INDEX_1, &INDEX_2, &values[..2], 0.2, 1.5).unwrap_err().to_string().contains("2 rows for 3 points"));
        let mut holed = grid_values();
        holed[1][1] = f64::NAN;
        assert!(bilinear(&INDEX_1, &INDEX_2, &holed, 0.2, 1.5).is_err());

        assert!(bilinear(&INDEX_1, &INDEX_2, &values, f64::NAN, 1.5).unwrap_err().to_string().contains("not at a finite point"));
        assert!(bilinear(&INDEX_1, &INDEX_2, &values, 0.2, f64::INFINITY).is_err());
    }

    /// Value of table `t` at (row, column), with a digit for each.
    fn lookup_code(t: usize, row: usize, column: usize) -> f64 {
        0.2 + t as f64 * 0.1 + row as f64 * 0.01 + column as f64 * 0.001
    }

    /// Rise and fall constraint tables coded `first` and `first + 1`.
    fn lookup_constraint_arc(role: Role, first: usize, index_1: Vec<f64>, index_2: Vec<f64>) -> Arc {
        let table = |t: usize| (0..index_1.len()).map(|r| (0..index_2.len()).map(|c| lookup_code(t, r, c)).collect()).collect();
        Arc {
            pin: "D".into(),
            related_pin: "CLK".into(),
            role,
            related_edge: Some(Edge::Rise),
            timing_sense: None,
            tables: vec![(Quantity::RiseConstraint, table(first)), (Quantity::FallConstraint, table(first + 1))],
            index_1,
            index_2,
        }
    }

    fn written_text() -> String {
        let caps = pin_caps();
        let mut arcs = delay_arcs();
        arcs.push(lookup_constraint_arc(Role::Setup, 0, vec![0.02, 0.3], vec![0.05, 0.5, 0.9]));
        arcs.push(lookup_constraint_arc(Role::Hold, 2, vec![0.01, 0.2, 0.6], vec![0.04, 0.4]));
        let cell = dfrbp_cell();
        let header = typ_header();
        write_library(&LibraryInput { header: &header, corner: "typ", cell: &cell, caps: &caps, arcs: &arcs, run_id: "run", config: "ci/sample.toml" })
            .unwrap()
    }

    fn read_error(text: &str) -> String {
        format!("{:#}", read_written_library(text).unwrap_err())
    }

    /// The written text with `from`, which must occur once, replaced by `to`.
    fn garbled(from: &str, to: &str) -> String {
        let text = written_text();
        assert_eq!(text.matches(from).count(), 1, "{from}");
        text.replace(from, to)
    }

    #[test]
    fn written_constraints_read_back_in_row_and_column() {
        let library = read_written_library(&written_text()).unwrap();
        assert_eq!(library.cell, "sg13g2_dfrbp_1");
        assert_eq!(library.corner, "typ");
        assert_eq!(library.constraints.len(), 4);

        let expected = [
            ("setup_rising", "rise_constraint", [0.02, 0.3].as_slice(), [0.05, 0.5, 0.9].as_slice()),
            ("setup_rising", "fall_constraint", &[0.02, 0.3], &[0.05, 0.5, 0.9]),
            ("hold_rising", "rise_constraint", &[0.01, 0.2, 0.6], &[0.04, 0.4]),
            ("hold_rising", "fall_constraint", &[0.01, 0.2, 0.6], &[0.04, 0.4]),
        ];
        for (t, (timing_type, quantity, index_1, index_2)) in expected.into_iter().enumerate() {
            let table = library.constraint("D", "CLK", timing_type, quantity).unwrap();
            assert_eq!((table.index_1.as_slice(), table.index_2.as_slice()), (index_1, index_2), "{timing_type} {quantity}");
            assert_eq!(table.values.len(), index_1.len());
            for (row, values) in table.values.iter().enumerate() {
                assert_eq!(values.len(), index_2.len());
                for (column, value) in values.iter().enumerate() {
                    assert_close(*value, lookup_code(t, row, column));
                }
            }
        }
    }

    #[test]
    fn constraint_lookup_fails_for_a_missing_or_doubled_table() {
        let mut library = read_written_library(&written_text()).unwrap();
        let err = library.constraint("D", "CLK", "setup_falling", "rise_constraint").unwrap_err();
        assert!(err.to_string().contains("no rise_constraint of D from CLK (setup_falling)"), "{err}");
        assert!(library.constraint("RESET_B", "CLK", "setup_rising", "rise_constraint").is_err());
        assert!(library.constraint("Q", "CLK", "rising_edge", "cell_rise").is_err());

        library.constraints.push(library.constraints[0].clone());
        let err = library.constraint("D", "CLK", "setup_rising", "rise_constraint").unwrap_err();
        assert!(err.to_string().contains("given twice"), "{err}");
    }

    #[test]
    fn mangled_number_fails() {
        let err = read_error(&garbled("0.211", "0.2x1"));
        assert!(err.contains("row 1 of rise_constraint of D from CLK (setup_rising): '0.2x1' is not a number"), "{err}");
        assert!(read_error(&garbled("0.211", "nan")).contains("'nan' is not a finite number"));
    }

    #[test]
    fn dropped_row_fails() {
        let err = read_error(&garbled("            \"0.2, 0.201, 0.202\", \\\n", ""));
        assert!(err.contains("rise_constraint of D from CLK (setup_rising) has 1 rows for 2 points of index_1"), "{err}");
    }

    #[test]
    fn renamed_template_fails() {
        let err = read_error(&garbled("rise_constraint (resfit_constraint_3x2)", "rise_constraint (resfit_constraint_2x2)"));
        assert!(err.contains("rise_constraint of D from CLK (hold_rising) names unknown template resfit_constraint_2x2"), "{err}");
    }

    #[test]
    fn cut_off_text_fails() {
        let text = written_text();
        let err = read_error(&text[..text.len() / 2]);
        assert!(err.contains("text ends inside"), "{err}");
        assert!(read_error(&text[..text.len() - 2]).contains("text ends inside group library (resfit_sg13g2_dfrbp_1_typ)"));
    }

    #[test]
    fn structural_garbles_fail() {
        for (from, to, message) in [
            ("  cell (sg13g2_dfrbp_1) {", "  cel (sg13g2_dfrbp_1) {", "no cell group"),
            ("operating_conditions (typ) {", "operating_condition (typ) {", "no operating_conditions group"),
            ("default_operating_conditions : typ;", "default_operating_conditions : slow;", "default_operating_conditions slow"),
            ("0.2, 0.201, 0.202", "0.2, 0.201", "row 0 of rise_constraint of D from CLK (setup_rising) has 2 values for 3 points of index_2"),
            ("0.2, 0.201, 0.202", "0.2, , 0.202", "'' is not a number"),
            ("timing_type : setup_rising;", "", "has no timing_type"),
            ("timing_type : setup_rising;", "timing_type : setup_rsing;", "unknown timing_type setup_rsing"),
            ("timing_type : setup_rising;", "timing_type : rising_edge;", "rise_constraint of D from CLK (rising_edge) does not belong"),
            ("        related_pin : \"CLK\";\n        timing_type : setup_rising;", "        timing_type : setup_rising;", "has no related_pin"),
            ("  }\n}\n", "  }\n}\n}\n", "'}' closes no group"),
            ("\"0.2, 0.201, 0.202\", \\\n", "\"0.2, 0.201, 0.202\", \\ x\n", "backslash not at the end of the line"),
            ("    index_2 (\"0.04, 0.4\");\n", "    index_2 (\"0.4, 0.04\");\n", "index_2 of template resfit_constraint_3x2 is not strictly increasing"),
            (
                "variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 (\"0.01, 0.2, 0.6\")",
                "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n    index_1 (\"0.01, 0.2, 0.6\")",
                "is on template resfit_constraint_3x2 of related_pin_transition and constrained_pin_transition",
            ),
            ("    variable_2 : related_pin_transition;\n    index_1 (\"0.01, 0.2, 0.6\")", "    index_1 (\"0.01, 0.2, 0.6\")", "has no variable_2"),
        ] {
            let err = read_error(&garbled(from, to));
            assert!(err.contains(message), "{from} -> {to}: {err}");
        }
    }

    /// Kit-style library: quoted names, index lines inside the table groups, a comment and
    /// groups the reader skips.
    const KIT_SNIPPET: &str = r#"/* kit-style library */
library (snippet_typ) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_3x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  cell (sg13g2_first_1) {
    pin (D) {
      direction : "input";
    }
  }
  cell ("sg13g2_dfrbp_1") {
    area : 3;
    leakage_power () {
      value : 4;
      when : "!CLK&D";
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        /* own indexes before the template's */
        rise_constraint (CONSTRAINT_3x2) {
          index_1 ("0.01, 0.2, 0.6");
          index_2 ("0.04, 0.4");
          values ( \
            "0.5, -0.25", \
            "0.75, 0.125", \
            "1.5, 0.375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_3x2) {
          index_1 ("0.02, 0.3, 0.7");
          values ("-0.5, -0.75", "0.25, 0.5", "1, 2");
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B)";
        rise_power (passive_3) {
          index_1 ("0.1, 0.2, 0.3");
          values ("1, 2, 3");
        }
      }
    }
  }
  cell (sg13g2_last_1) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x2) {
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
"#;

    fn kit_snippet_error(text: &str, cell: &str, timing_type: &str, quantity: &str) -> String {
        format!("{:#}", read_kit_constraint(text, cell, "D", "CLK", timing_type, quantity).unwrap_err())
    }

    /// The snippet with `from`, which must occur once, replaced by `to`.
    fn kit_snippet_garbled(from: &str, to: &str) -> String {
        assert_eq!(KIT_SNIPPET.matches(from).count(), 1, "{from}");
        KIT_SNIPPET.replace(from, to)
    }

    #[test]
    fn installed_kit_dfrbp_constraints_read() {
        let kit = Kit::open(None, KIT_NAME).expect("the kit must be installed for the tests");
        let path = kit.liberty("sg13g2_stdcell_typ_1p20V_25C");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("kit library {}: {e}", path.display()));
        let read = |timing_type: &str, quantity: &str| read_kit_constraint(&text, "sg13g2_dfrbp_1", "D", "CLK", timing_type, quantity).unwrap();
        let setup_rise = read("setup_rising", "rise_constraint");
        let setup_fall = read("setup_rising", "fall_constraint");
        let hold_fall = read("hold_rising", "fall_constraint");
        for table in [&setup_rise, &setup_fall, &hold_fall] {
            for index in [&table.index_1, &table.index_2] {
                assert_eq!(index.len(), 4, "{}", table.quantity);
                assert!(index.windows(2).all(|pair| pair[0] < pair[1]), "{} {index:?}", table.quantity);
            }
            assert_eq!(table.values.len(), 4);
            assert!(table.values.iter().all(|row| row.len() == 4));
        }
        assert_eq!((hold_fall.pin.as_str(), hold_fall.timing_type.as_str(), hold_fall.quantity.as_str()), ("D", "hold_rising", "fall_constraint"));
        assert_ne!(setup_rise.values, setup_fall.values);
    }

    #[test]
    fn kit_snippet_reads_back_exactly() {
        let setup = read_kit_constraint(KIT_SNIPPET, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "rise_constraint").unwrap();
        let expected = ConstraintTable {
            pin: "D".into(),
            related_pin: "CLK".into(),
            timing_type: "setup_rising".into(),
            quantity: "rise_constraint".into(),
            index_1: vec![0.01, 0.2, 0.6],
            index_2: vec![0.04, 0.4],
            values: vec![vec![0.5, -0.25], vec![0.75, 0.125], vec![1.5, 0.375]],
        };
        assert_eq!(setup, expected);

        // index_2 from the template where the table gives none
        let hold = read_kit_constraint(KIT_SNIPPET, "sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "fall_constraint").unwrap();
        assert_eq!((hold.index_1, hold.index_2), (vec![0.02, 0.3, 0.7], vec![1.0, 2.0]));
        assert_eq!(hold.values, vec![vec![-0.5, -0.75], vec![0.25, 0.5], vec![1.0, 2.0]]);

        // last cell, closed by the library's brace
        let last = read_kit_constraint(KIT_SNIPPET, "sg13g2_last_1", "D", "CLK", "setup_rising", "rise_constraint").unwrap();
        assert_eq!((last.index_1, last.index_2), (vec![1.0, 2.0, 3.0], vec![1.0, 2.0]));
    }

    #[test]
    fn kit_snippet_missing_groups_fail() {
        let dfrbp = "sg13g2_dfrbp_1";
        for (text, cell, timing_type, quantity, message) in [
            ("", dfrbp, "setup_rising", "rise_constraint", "no cell sg13g2_dfrbp_1 in the library"),
            (KIT_SNIPPET, "sg13g2_dfrbp_2", "setup_rising", "rise_constraint", "no cell sg13g2_dfrbp_2"),
            (KIT_SNIPPET, "sg13g2_first_1", "setup_rising", "rise_constraint", "pin D of cell sg13g2_first_1 on line 10 has no setup_rising"),
            (KIT_SNIPPET, dfrbp, "hold_falling", "rise_constraint", "has no hold_falling timing group from CLK"),
            (KIT_SNIPPET, dfrbp, "setup_rising", "fall_constraint", "no fall_constraint of D from CLK (setup_rising) in cell"),
            (KIT_SNIPPET, dfrbp, "min_pulse_width", "rise_constraint", "timing_type min_pulse_width is not a setup, hold"),
            (KIT_SNIPPET, dfrbp, "setup_rising", "cell_rise", "cell_rise is not a rise_constraint or fall_constraint"),
        ] {
            let err = kit_snippet_error(text, cell, timing_type, quantity);
            assert!(err.contains(message), "{cell} {timing_type} {quantity}: {err}");
        }
        let err = format!("{:#}", read_kit_constraint(KIT_SNIPPET, dfrbp, "E", "CLK", "setup_rising", "rise_constraint").unwrap_err());
        assert!(err.contains("cell sg13g2_dfrbp_1 on line 15 has no pin E"), "{err}");
        let err = format!("{:#}", read_kit_constraint(KIT_SNIPPET, dfrbp, "D", "RESET_B", "setup_rising", "rise_constraint").unwrap_err());
        assert!(err.contains("has no setup_rising timing group from RESET_B"), "{err}");
    }

    #[test]
    fn kit_snippet_garbles_fail() {
        let setup = "rise_constraint (CONSTRAINT_3x2) {\n          index_1";
        let doubled = format!("{setup} (\"0.1\");\n          values (\"0.5, 0.5\");\n        }}\n        {setup}");
        for (from, to, message) in [
            ("\"0.75, 0.125\"", "\"0.7x5, 0.125\"", "on line 15: '0.7x5' is not a number"),
            ("\"0.75, 0.125\", \\\n", "", "has 2 rows for 3 points of its index_1"),
            ("\"0.75, 0.125\"", "\"0.75\"", "has 1 values for 2 points of its index_2"),
            ("index_2 (\"0.04, 0.4\")", "index_2 (\"0.4, 0.04\")", "line 30: index_2 of rise_constraint of D"),
            (setup, &doubled, "(setup_rising) in cell sg13g2_dfrbp_1 on line 15 is given twice, on lines 28 and 32"),
            (setup, "rise_constraint (CONSTRAINT_4x4) {\n          index_1", "the library header has no template CONSTRAINT_4x4"),
            ("  cell (sg13g2_first_1) {", "  cell (sg13g2_dfrbp_1) {", "cell sg13g2_dfrbp_1 is given twice, on lines 10 and 15"),
            ("&D\";\n    }\n", "&D\";\n    }\n    }\n", "cell sg13g2_dfrbp_1 on line 15: line 55: '}' closes no group"),
            ("      }\n      internal_power () {", "      internal_power () {", "text ends inside group cell (sg13g2_dfrbp_1) opened on line 15"),
            ("when : \"!CLK&D\";", "when : \"!CLK&D;", "cell sg13g2_dfrbp_1 on line 15: line 19: quoted text is not closed on its line"),
            ("        timing_type : hold_rising;\n", "        timing_type : hold_rising\n", "line 41: expected ';' after timing_type : hold_rising"),
            ("    variable_2 : related_pin_transition;\n", "", "template CONSTRAINT_3x2 on line 4 has no variable_2"),
        ] {
            let err = kit_snippet_error(&kit_snippet_garbled(from, to), "sg13g2_dfrbp_1", "setup_rising", "rise_constraint");
            assert!(err.contains(message), "{from} -> {to}: {err}");
        }

        // index_2 from the template
        let hold = kit_snippet_garbled("\"0.25, 0.5\"", "\"0.25, 0.5, 1\"");
        let err = kit_snippet_error(&hold, "sg13g2_dfrbp_1", "hold_rising", "fall_constraint");
        assert!(err.contains("row 1 of fall_constraint of D from CLK (hold_rising)"), "{err}");
        assert!(err.contains("has 3 values for 2 points of index_2 of template CONSTRAINT_3x2"), "{err}");

        // braces of the last cell, whose text ends with the library's brace
        let last = |text: &str| kit_snippet_error(text, "sg13g2_last_1", "setup_rising", "rise_constraint");
        let err = last(&kit_snippet_garbled("        }\n      }\n    }\n  }\n}\n", "        }\n      }\n    }\n}\n"));
        assert!(err.contains("text ends inside group cell (sg13g2_last_1) opened on line 55"), "{err}");
        assert!(last(KIT_SNIPPET.strip_suffix("}\n").unwrap()).contains("text ends inside group cell (sg13g2_last_1)"));
        let cut = KIT_SNIPPET.find(", \"5, 6\"").unwrap();
        let err = last(&KIT_SNIPPET[..cut]);
        assert!(err.contains("the library group is not closed after cell sg13g2_last_1 on line 55"), "{err}");
    }
}
