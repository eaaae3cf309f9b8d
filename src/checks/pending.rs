use anyhow::{Context, Result, bail};
use std::fmt;
use std::path::Path;

use crate::cell::corner::Corner;

pub const DEFAULT_PATH: &str = "signoff/pending";

/// Subcommands of the binary, as clap names them
pub const BUILT_COMMANDS: [&str; 13] =
    ["netlist", "sweep", "sim", "driver", "lib", "verify", "tables", "fit", "bench", "kit-error", "compare", "taper", "pending"];

/// Liberty groups of the specification that the writer does not write yet
pub const UNBUILT_LIBERTY_GROUPS: [&str; 2] = ["leakage_power", "internal_power"];

const ACCURACY_CHECKS: [&str; 2] = ["arcs", "reference"];
/// signoff's other checks of a models configuration (signoff help checks)
const SIGNOFF_CHECKS: [&str; 7] = ["lock", "logic", "liberty", "spec", "rebuilt", "goals", "faults"];
const EFFORT_LIBRARIES: [&str; 2] = ["hd", "hdll"];
const TOOL_PREFIX: &str = "tool:";

#[derive(Clone, Debug, PartialEq)]
pub struct Offence {
    pub line: usize,
    pub key: String,
    pub why: String,
}

impl fmt::Display for Offence {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(formatter, "line {}: {}", self.line, self.why)
        } else {
            write!(formatter, "line {}: {} {}", self.line, self.key, self.why)
        }
    }
}

pub fn load(path: &Path) -> Result<String> {
    if !path.is_file() {
        bail!("pending list {} is missing", path.display());
    }
    std::fs::read_to_string(path).with_context(|| format!("cannot read pending list {}", path.display()))
}

/// Number of rows when none offends, else an error naming every offending row.
pub fn check(text: &str, root: &Path) -> Result<usize> {
    let offences = offences(text, root);
    if offences.is_empty() {
        return Ok(rows(text).count());
    }
    let mut message = format!("{} offending row{} on the pending list", offences.len(), plural(offences.len()));
    for offence in &offences {
        message.push_str(&format!("\n  {offence}"));
    }
    bail!(message)
}

pub fn offences(text: &str, root: &Path) -> Vec<Offence> {
    rows(text)
        .filter_map(|(line, row)| {
            let key = row.split_whitespace().next().unwrap_or("");
            let key = if row.starts_with(char::is_whitespace) { "" } else { key };
            let why = match garbled(row, key) {
                Some(why) => Some(why),
                None => refused(key, row[key.len()..].trim(), root),
            };
            why.map(|why| Offence { line, key: key.to_string(), why })
        })
        .collect()
}

fn rows(text: &str) -> impl Iterator<Item = (usize, &str)> {
    text.lines().enumerate().map(|(index, row)| (index + 1, row)).filter(|(_, row)| {
        let trimmed = row.trim();
        !trimmed.is_empty() && !trimmed.starts_with('#')
    })
}

fn plural(count: usize) -> &'static str {
    if count == 1 { "" } else { "s" }
}

// ROW FORM
fn garbled(row: &str, key: &str) -> Option<String> {
    if key.is_empty() {
        return Some("garbled row, it begins with blank space and has no key".to_string());
    }
    if row[key.len()..].trim().is_empty() {
        return Some("is garbled, the row gives no reason".to_string());
    }
    if let Some(bad) = key.chars().find(|&c| !(c.is_ascii_alphanumeric() || "_:/.*-".contains(c))) {
        return Some(format!("is garbled, {bad:?} may not stand in a key (A-Z a-z 0-9 _ : / . * -)"));
    }

    let segments: Vec<&str> = key.split(':').collect();
    if segments.len() < 2 || segments.iter().any(|segment| segment.is_empty()) {
        return Some("is garbled, a key needs a name and a check (NAME:CHECK:ITEM)".to_string());
    }
    let name = segments[0];
    if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Some(format!("is garbled, {name:?} is not a configuration name"));
    }
    let whole_configuration = name != "skreff" && segments.len() == 2 && segments[1] == "*";
    if key.contains('*') && !whole_configuration {
        return Some("is garbled, a wildcard stands only for a whole configuration (NAME:*)".to_string());
    }
    None
}

// ALLOWED FORMS
fn refused(key: &str, reason: &str, root: &Path) -> Option<String> {
    let Some((name, rest)) = key.split_once(':') else {
        return Some(not_allowed());
    };
    if name == "skreff" {
        return match rest.split_once(':') {
            Some(("command", command)) => refused_command(command),
            Some(("effort", item)) => refused_effort(item),
            Some(("liberty", group)) => refused_liberty(group),
            _ => Some(not_allowed()),
        };
    }

    let (check, item) = match rest.split_once(':') {
        Some((check, item)) => (check, Some(item)),
        None => (rest, None),
    };
    if check == "*" {
        return match configured(root, name) {
            Ok(false) => None,
            Ok(true) => Some(format!(
                "is a wildcard of {name}, and signoff/{name}.toml exists, so its open items must be listed one by one"
            )),
            Err(why) => Some(why),
        };
    }
    if ACCURACY_CHECKS.contains(&check) {
        return Some(format!("is an item of the accuracy check {check}, which may never stand on the list, tool: or not"));
    }

    // A present row keeps its form whatever the reason, so a garbled one cannot pass as a tool row
    if let Some(item) = item.filter(|item| check == "liberty" && item.ends_with("/present")) {
        return refused_present(name, item, root);
    }

    if !SIGNOFF_CHECKS.contains(&check) {
        return Some(format!("names {check}, which is no check of signoff's models configurations ({})", SIGNOFF_CHECKS.join(" ")));
    }
    let tool_reason = reason.strip_prefix(TOOL_PREFIX).is_some_and(|seen| !seen.trim().is_empty());
    if !tool_reason {
        return Some(format!(
            "is an item of signoff's {check} check with no tool: reason, so it may not stand ({})",
            allowed_forms()
        ));
    }
    match configured(root, name) {
        Ok(true) => None,
        Ok(false) => Some(format!("is a tool: row of {name}, but signoff/{name}.toml does not exist")),
        Err(why) => Some(why),
    }
}

fn refused_command(command: &str) -> Option<String> {
    let word = command.split(':').next().unwrap_or(command);
    if BUILT_COMMANDS.contains(&word) {
        return Some(format!("is a skreff:command:X row and {word} is built, so it may not stand"));
    }
    let command_name = command.starts_with(|c: char| c.is_ascii_lowercase())
        && command.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '-');
    if !command_name {
        return Some(format!("is not of the form skreff:command:X with X a command name (kit-error), {}", allowed_forms()));
    }
    None
}

fn refused_effort(item: &str) -> Option<String> {
    let parts: Vec<&str> = item.split('/').collect();
    let [lib, cell, pin] = parts[..] else {
        return Some(format!("is not of the form skreff:effort:LIB/CELL/PIN, {}", allowed_forms()));
    };
    if !EFFORT_LIBRARIES.contains(&lib) {
        return Some(format!("is a skreff:effort:LIB/CELL/PIN row whose LIB {lib} is neither hd nor hdll"));
    }

    // Short names only, because the effort gate matches the rows on them
    let short_cell = cell.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if !short_cell || cell.starts_with("sky130_") {
        return Some(format!("is a skreff:effort:LIB/CELL/PIN row whose CELL {cell} is not a short cell name (nor3_1)"));
    }
    let input_pin = pin.starts_with(|c: char| c.is_ascii_uppercase())
        && pin.chars().all(|c| c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_');
    if !input_pin {
        return Some(format!("is a skreff:effort:LIB/CELL/PIN row whose PIN {pin} is not an input pin name (A, B1)"));
    }
    None
}

fn refused_liberty(group: &str) -> Option<String> {
    if group == "edge_capacitance" || UNBUILT_LIBERTY_GROUPS.contains(&group) {
        return None;
    }
    Some(format!(
        "is a skreff:liberty row, and {group} is not on the list of unbuilt groups ({}) nor edge_capacitance",
        UNBUILT_LIBERTY_GROUPS.join(", ")
    ))
}

fn refused_present(name: &str, item: &str, root: &Path) -> Option<String> {
    let parts: Vec<&str> = item.split('/').collect();
    let [cell, corner, _] = parts[..] else {
        return Some(format!("is not of the form NAME:liberty:CELL/CORNER/present, {}", allowed_forms()));
    };
    match configured(root, name) {
        Ok(true) => {}
        Ok(false) => return Some(format!("is a present row of {name}, but signoff/{name}.toml does not exist")),
        Err(why) => return Some(why),
    }

    let short = cell.strip_prefix("sky130_fd_sc_").unwrap_or("");
    if short.is_empty() || !short.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
        return Some(format!("is a present row whose cell {cell} is not a sky130_fd_sc_ cell"));
    }
    if let Err(error) = Corner::parse(corner) {
        return Some(format!("is a present row whose corner {corner} is garbled ({error})"));
    }
    None
}

fn not_allowed() -> String {
    format!("is not a form that may stand on the list ({})", allowed_forms())
}

fn allowed_forms() -> String {
    format!(
        "allowed: skreff:command:X while X is not built, NAME:* while signoff/NAME.toml does not exist, \
         NAME:liberty:CELL/CORNER/present, skreff:effort:LIB/CELL/PIN, skreff:liberty:edge_capacitance, \
         skreff:liberty:GROUP for {}, and a tool: row of a configuration's check other than {}",
        UNBUILT_LIBERTY_GROUPS.join(" or "),
        ACCURACY_CHECKS.join(" and ")
    )
}

// CONFIGURATION FILES
/// Whether signoff/NAME.toml is there; a file that is there but cannot be read is an error.
fn configured(root: &Path, name: &str) -> Result<bool, String> {
    let path = root.join("signoff").join(format!("{name}.toml"));
    let cannot_read = |error: std::io::Error| format!("cannot be judged, cannot read signoff/{name}.toml ({error})");
    match std::fs::symlink_metadata(&path) {
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(false),
        Err(error) => return Err(cannot_read(error)),
        Ok(_) => {}
    }
    std::fs::read_to_string(&path).map(|_| true).map_err(cannot_read)
}

/// Each `key = value` line of a signoff configuration with the table it sits in ("" before the
/// first header, "corner" inside [[corner]]); comments and blank lines are skipped.
pub fn entries(text: &str) -> Vec<(String, String, String)> {
    let mut table = String::new();
    let mut found = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.starts_with('#') || line.is_empty() {
            continue;
        }
        if let Some(header) = line.strip_prefix('[') {
            let end = header.find(']').unwrap_or(header.len());
            table = header[..end].trim_start_matches('[').trim().to_string();
            continue;
        }
        if let Some((key, value)) = line.split_once('=') {
            found.push((table.clone(), key.trim().trim_matches('"').to_string(), value.trim().to_string()));
        }
    }
    found
}
