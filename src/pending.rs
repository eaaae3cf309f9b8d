use anyhow::{Context, Result, bail};
use std::fmt;
use std::path::Path;

pub const DEFAULT_PATH: &str = "signoff/pending";

// The prefix is matched on the raw key, so skreff:command:verifyx is refused along with skreff:command:verify
const BUILT_PREFIXES: [&str; 4] = ["skreff:command:verify", "skreff:command:fit", "skreff:paths", "skreff:accuracy"];
const BUILT_CHECKS: [&str; 2] = ["arcs", "reference"];
const INCLUDE_DEPTH: usize = 8;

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
                None => refused(key, root),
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

// BUILT ITEMS
fn refused(key: &str, root: &Path) -> Option<String> {
    if let Some(prefix) = BUILT_PREFIXES.iter().find(|prefix| key.starts_with(*prefix)) {
        return Some(format!("is a built accuracy item ({prefix}) and may never stand on the list"));
    }

    let (name, rest) = key.split_once(':')?;
    if name == "skreff" {
        return None;
    }
    let check = rest.split(':').next().unwrap_or(rest);
    if BUILT_CHECKS.contains(&check) {
        return Some(format!("is an item of the built {check} check and may never stand on the list"));
    }

    if check == "*" {
        let toml = root.join("signoff").join(format!("{name}.toml"));
        return match writes_library(&toml, root, 0) {
            Ok(false) => None,
            Ok(true) => Some(format!(
                "covers a configuration that writes a library (a [[corner]] of signoff/{name}.toml has lib), so its open items must be listed one by one"
            )),
            Err(error) => Some(format!("cannot be judged, {error:#}")),
        };
    }
    None
}

// CONFIGURATION FILES
/// Whether a [[corner]] of the configuration, or of a file it includes, has a lib entry.
fn writes_library(toml: &Path, root: &Path, depth: usize) -> Result<bool> {
    if depth == 0 && !toml.exists() {
        return Ok(false);
    }
    if depth > INCLUDE_DEPTH {
        bail!("includes nest deeper than {INCLUDE_DEPTH} files at {}", toml.display());
    }
    let text = std::fs::read_to_string(toml).with_context(|| format!("cannot read {}", toml.display()))?;

    for (table, key, value) in entries(&text) {
        if table == "corner" && key == "lib" {
            return Ok(true);
        }
        if table.is_empty() && key == "include" {
            // Quoted paths sit at the odd places of a split on the quote mark
            for included in value.split('"').skip(1).step_by(2) {
                if writes_library(&root.join(included), root, depth + 1)? {
                    return Ok(true);
                }
            }
        }
    }
    Ok(false)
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
