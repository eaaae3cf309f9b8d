use std::path::{Path, PathBuf};
use std::process::Command;

use skreff::pending::{self, Offence};

const BUILT_TOML: &str = r#"include = "signoff/hd.limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["build/lib/hd/tt_027C_1v80.lib"]
"#;
const UNBUILT_TOML: &str = r#"kind = "models"

[[corner]]
name = "tt_n40C_1v80"
process = "tt"
"#;

fn scratch_root(label: &str, configurations: &[(&str, &str)]) -> PathBuf {
    let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
    let root = std::env::temp_dir().join(format!("skreff_pending_{label}_{}_{nanos}", std::process::id()));
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    for (name, text) in configurations {
        std::fs::write(root.join("signoff").join(name), text).unwrap();
    }
    root
}

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pending").join(name);
    std::fs::read_to_string(path).unwrap()
}

fn refused(text: &str, root: &Path) -> Vec<Offence> {
    let offences = pending::offences(text, root);
    assert!(pending::check(text, root).is_err(), "check passed rows it refuses: {offences:?}");
    offences
}

fn refuses_one(name: &str, key: &str, why: &str) {
    let root = scratch_root("one", &[("hd.toml", BUILT_TOML), ("hd.limits.toml", "")]);
    let offences = refused(&case(name), &root);
    assert_eq!(offences.len(), 1, "{offences:?}");
    assert_eq!((offences[0].line, offences[0].key.as_str()), (1, key));
    assert!(offences[0].why.contains(why), "{}", offences[0]);
}

// KEY KINDS
#[test]
fn skreff_command_verify_is_refused() {
    refuses_one("skreff_command_verify.txt", "skreff:command:verify", "built accuracy item");
}

#[test]
fn skreff_command_verify_paths_is_refused() {
    refuses_one("skreff_command_verify_paths.txt", "skreff:command:verify:paths", "built accuracy item");
}

#[test]
fn skreff_command_fit_is_refused() {
    refuses_one("skreff_command_fit.txt", "skreff:command:fit", "built accuracy item");
}

#[test]
fn skreff_paths_is_refused() {
    refuses_one("skreff_paths.txt", "skreff:paths:hd/tt_027C_1v80/inv_chain", "built accuracy item");
}

#[test]
fn skreff_accuracy_is_refused() {
    refuses_one("skreff_accuracy.txt", "skreff:accuracy", "built accuracy item");
}

#[test]
fn arcs_item_is_refused() {
    refuses_one("arcs.txt", "hd:arcs:sky130_fd_sc_hd__inv_1/tt_027C_1v80/delay/A-Y/rise", "built arcs check");
}

#[test]
fn reference_item_is_refused() {
    refuses_one("reference.txt", "hdll:reference:sky130_fd_sc_hdll__nand2_2/ss_n40C_1v44", "built reference check");
}

#[test]
fn wildcard_of_built_configuration_is_refused() {
    refuses_one("wildcard_of_built_config.txt", "hd:*", "writes a library");
}

#[test]
fn garbled_rows_are_refused() {
    let root = scratch_root("garbled", &[]);
    let offences = refused(&case("garbled.txt"), &root);
    let lines: Vec<usize> = offences.iter().map(|offence| offence.line).collect();
    assert_eq!(lines, [1, 2, 3, 4, 5, 6]);
    assert!(offences.iter().all(|offence| offence.why.contains("garbled")), "{offences:?}");
    assert_eq!(offences[1].key, "");
}

#[test]
fn not_built_items_pass() {
    let root = scratch_root("not_built", &[]);
    assert_eq!(pending::check(&case("not_built.txt"), &root).unwrap(), 8);
}

// EDGES OF THE RULE
#[test]
fn check_alone_is_refused() {
    let root = scratch_root("check_alone", &[]);
    let offences = refused("hd:arcs                  not met yet: every arc\n", &root);
    assert_eq!(offences[0].key, "hd:arcs");
}

// The built prefixes are matched as text, so a longer word after them is refused as well
#[test]
fn key_past_a_built_prefix_is_refused() {
    let root = scratch_root("prefix", &[]);
    let offences = refused("skreff:command:verifyx   not built yet: a twin of verify\n", &root);
    assert_eq!(offences[0].key, "skreff:command:verifyx");
    assert!(pending::check("skreff:command:taper     not built yet: optimum tapering\n", &root).is_ok());
}

#[test]
fn wildcard_of_configuration_without_library_passes() {
    let root = scratch_root("unbuilt", &[("hd_automotive.toml", UNBUILT_TOML)]);
    assert!(pending::check("hd_automotive:*          not built yet: corners without libraries\n", &root).is_ok());
}

#[test]
fn unreadable_configuration_is_refused() {
    let root = scratch_root("unreadable", &[]);
    std::fs::create_dir(root.join("signoff/hd_automotive.toml")).unwrap();
    let offences = refused("hd_automotive:*          not built yet: no corners\n", &root);
    assert!(offences[0].why.contains("cannot read"), "{}", offences[0]);
}

#[test]
fn every_offending_row_is_named() {
    let root = scratch_root("two", &[]);
    let text = format!("{}{}{}", case("arcs.txt"), case("not_built.txt"), case("skreff_accuracy.txt"));
    let error = format!("{:#}", pending::check(&text, &root).unwrap_err());
    assert!(error.starts_with("2 offending rows"), "{error}");
    assert!(error.contains("line 1: hd:arcs:") && error.contains("line 12: skreff:accuracy "), "{error}");
}

// COMMAND
fn skreff_pending(file: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_skreff"))
        .args(["pending", file])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap()
}

#[test]
fn command_fails_on_a_refused_row() {
    let output = skreff_pending("tests/cases/pending/skreff_command_verify_paths.txt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("skreff:command:verify:paths"));
    assert!(stderr.contains("line 1: skreff:command:verify:paths is a built accuracy item"), "{stderr}");
}

#[test]
fn command_fails_on_a_missing_file() {
    let output = skreff_pending("tests/cases/pending/missing.txt");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/pending/missing.txt is missing"), "{stderr}");
    assert!(pending::load(Path::new("tests/cases/pending/missing.txt")).is_err());
}
