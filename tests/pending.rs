use std::path::{Path, PathBuf};
use std::process::Command;

use skreff::cell::logic::Sense;
use skreff::checks::pending::{self, BUILT_COMMANDS, Offence, UNBUILT_LIBERTY_GROUPS};
use skreff::liberty::{Arc, Cell, InputPin, OutputPin, write_cell};

const CONFIGURATION: &str = r#"include = "signoff/hd.limits.toml"

[[corner]]
name = "tt_027C_1v80"
lib = ["build/lib/hd/tt_027C_1v80.lib"]
"#;

fn scratch_root(label: &str, configurations: &[&str]) -> PathBuf {
    let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
    let root = std::env::temp_dir().join(format!("skreff_pending_{label}_{}_{nanos}", std::process::id()));
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    for name in configurations {
        std::fs::write(root.join("signoff").join(format!("{name}.toml")), CONFIGURATION).unwrap();
    }
    root
}

// hd and hdll are configured, the automotive ones are not
fn usual_root(label: &str) -> PathBuf {
    scratch_root(label, &["hd", "hdll"])
}

fn project_root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> String {
    std::fs::read_to_string(project_root().join("tests/cases/pending").join(name)).unwrap()
}

fn refused(text: &str, root: &Path) -> Vec<Offence> {
    let offences = pending::offences(text, root);
    assert!(pending::check(text, root).is_err(), "check passed rows it refuses: {offences:?}");
    offences
}

fn refused_in(root: &Path, name: &str, key: &str, why: &str) {
    let offences = refused(&case(name), root);
    assert_eq!(offences.len(), 1, "{offences:?}");
    assert_eq!((offences[0].line, offences[0].key.as_str()), (1, key));
    assert!(offences[0].why.contains(why), "{}", offences[0]);
}

fn refuses_one(name: &str, key: &str, why: &str) {
    refused_in(&usual_root("one"), name, key, why);
}

fn passes(name: &str) {
    let root = usual_root("pass");
    let text = case(name);
    assert_eq!(pending::offences(&text, &root), []);
    assert_eq!(pending::check(&text, &root).unwrap(), 1);
}

fn passes_row(row: &str, root: &Path) {
    assert_eq!(pending::offences(row, root), [], "{row}");
}

fn refuses_row(row: &str, root: &Path, why: &str) {
    let offences = refused(row, root);
    assert_eq!(offences.len(), 1, "{offences:?}");
    assert!(offences[0].why.contains(why), "{}", offences[0]);
}

// ALLOWED FORMS
#[test]
fn unbuilt_command_passes() {
    passes("command_unbuilt.txt");
}

#[test]
fn wildcard_of_absent_configuration_passes() {
    passes("wildcard_of_absent_config.txt");
}

#[test]
fn present_row_passes() {
    passes("present.txt");
}

#[test]
fn effort_row_passes() {
    passes("effort.txt");
}

#[test]
fn edge_capacitance_row_passes() {
    passes("edge_capacitance.txt");
}

#[test]
fn leakage_power_row_passes() {
    passes("liberty_leakage_power.txt");
}

#[test]
fn internal_power_row_passes() {
    passes("liberty_internal_power.txt");
}

#[test]
fn tool_row_passes() {
    passes("tool_row.txt");
}

#[test]
fn every_allowed_form_passes_together() {
    let root = usual_root("together");
    assert_eq!(pending::check(&case("not_built.txt"), &root).unwrap(), 8);
}

// Fails while signoff/pending holds the row of a command that the binary has gained
#[test]
fn project_pending_list_passes() {
    let text = pending::load(&project_root().join(pending::DEFAULT_PATH)).unwrap();
    if let Err(error) = pending::check(&text, project_root()) {
        panic!("{error:#}");
    }
}

// REFUSED FORMS
#[test]
fn skreff_command_verify_is_refused() {
    refuses_one("skreff_command_verify.txt", "skreff:command:verify", "verify is built");
}

#[test]
fn skreff_command_verify_paths_is_refused() {
    refuses_one("skreff_command_verify_paths.txt", "skreff:command:verify:paths", "verify is built");
}

#[test]
fn skreff_command_fit_is_refused() {
    refuses_one("skreff_command_fit.txt", "skreff:command:fit", "fit is built");
}

#[test]
fn skreff_command_compare_is_refused() {
    refuses_one("skreff_command_compare.txt", "skreff:command:compare", "compare is built");
}

#[test]
fn skreff_command_taper_is_refused() {
    refuses_one("skreff_command_taper.txt", "skreff:command:taper", "taper is built");
}

#[test]
fn wildcard_of_built_configuration_is_refused() {
    refuses_one("wildcard_of_built_config.txt", "hd:*", "signoff/hd.toml exists");
}

#[test]
fn wildcard_of_automotive_configuration_is_refused() {
    let root = scratch_root("automotive", &["hd_automotive"]);
    refused_in(&root, "wildcard_of_automotive_config.txt", "hd_automotive:*", "signoff/hd_automotive.toml exists");
    refused_in(project_root(), "wildcard_of_automotive_config.txt", "hd_automotive:*", "signoff/hd_automotive.toml exists");
}

#[test]
fn arcs_item_is_refused() {
    refuses_one("arcs.txt", "hd:arcs:sky130_fd_sc_hd__inv_1/tt_027C_1v80/delay/A-Y/rise", "accuracy check arcs");
}

#[test]
fn arcs_item_with_tool_reason_is_refused() {
    refuses_one("arcs_tool.txt", "hd:arcs:sky130_fd_sc_hd__inv_1/tt_027C_1v80/delay/A-Y/rise", "tool: or not");
}

#[test]
fn reference_item_is_refused() {
    refuses_one("reference.txt", "hdll:reference:sky130_fd_sc_hdll__nand2_2/ss_n40C_1v44", "accuracy check reference");
}

#[test]
fn reference_item_with_tool_reason_is_refused() {
    refuses_one("reference_tool.txt", "hdll:reference:sky130_fd_sc_hdll__nand2_2/ss_n40C_1v44", "tool: or not");
}

#[test]
fn skreff_paths_is_refused() {
    refuses_one("skreff_paths.txt", "skreff:paths:hd/tt_027C_1v80/inv_chain", "not a form that may stand");
}

#[test]
fn skreff_accuracy_is_refused() {
    refuses_one("skreff_accuracy.txt", "skreff:accuracy", "not a form that may stand");
}

#[test]
fn taper_miss_is_refused() {
    refuses_one("taper_miss.txt", "skreff:taper:hd/tt_027C_1v80/N5", "not a form that may stand");
}

#[test]
fn liberty_row_of_a_written_group_is_refused() {
    refuses_one("liberty_cell_rise.txt", "skreff:liberty:cell_rise", "cell_rise is not on the list of unbuilt groups");
}

#[test]
fn effort_row_of_another_kit_is_refused() {
    refuses_one("effort_nokit.txt", "skreff:effort:nokit/nor3_1/C", "nokit is neither hd nor hdll");
}

#[test]
fn present_row_without_configuration_is_refused() {
    refuses_one(
        "present_without_config.txt",
        "hd_automotive:liberty:sky130_fd_sc_hd__inv_1/tt_n40C_1v80/present",
        "signoff/hd_automotive.toml does not exist",
    );
}

#[test]
fn present_row_with_garbled_corner_is_refused() {
    refuses_one("present_garbled_corner.txt", "hd:liberty:sky130_fd_sc_hd__inv_1/tt_027_1v80/present", "corner tt_027_1v80");
}

#[test]
fn present_row_without_cell_is_refused() {
    refuses_one("present_without_cell.txt", "hd:liberty:ss_n40C_1v44/present", "NAME:liberty:CELL/CORNER/present");
}

#[test]
fn unknown_skreff_key_is_refused() {
    refuses_one("skreff_unknown.txt", "skreff:release:verify_points", "not a form that may stand");
}

#[test]
fn own_item_without_tool_reason_is_refused() {
    refuses_one("own_item_without_tool.txt", "hdll:lock:sky130_fd_sc_hdll__o21ai_1", "no tool: reason");
}

#[test]
fn refusals_name_the_allowed_forms() {
    let offences = refused(&case("taper_miss.txt"), &usual_root("forms"));
    for form in ["skreff:command:X", "NAME:*", "NAME:liberty:CELL/CORNER/present", "skreff:effort:LIB/CELL/PIN", "skreff:liberty:edge_capacitance", "tool:"] {
        assert!(offences[0].why.contains(form), "{form} missing from: {}", offences[0]);
    }
    for group in UNBUILT_LIBERTY_GROUPS {
        assert!(offences[0].why.contains(group), "{group} missing from: {}", offences[0]);
    }
}

#[test]
fn garbled_rows_are_refused() {
    let root = usual_root("garbled");
    let offences = refused(&case("garbled.txt"), &root);
    let lines: Vec<usize> = offences.iter().map(|offence| offence.line).collect();
    assert_eq!(lines, [1, 2, 3, 4, 5, 6]);
    assert!(offences.iter().all(|offence| offence.why.contains("garbled")), "{offences:?}");
    assert_eq!(offences[1].key, "");
}

// EDGES OF THE RULE
#[test]
fn check_alone_is_refused() {
    let root = usual_root("check_alone");
    refuses_row("hd:arcs                  tool: the arcs check cannot read the kit\n", &root, "accuracy check arcs");
    refuses_row("hd:reference             not met yet: every cell\n", &root, "accuracy check reference");
}

// Commands are matched by whole name, as clap matches them: verifyx is a command that the binary
// does not have, so its row says nothing false and stands like any other unbuilt command.
#[test]
fn command_one_letter_past_a_built_name_passes() {
    let root = usual_root("verifyx");
    passes_row("skreff:command:verifyx   not built yet: a twin of verify\n", &root);
    passes_row("skreff:command:kit-errors   not built yet: a twin of kit-error\n", &root);
    refuses_row("skreff:command:kit-error   not built yet: histograms\n", &root, "kit-error is built");
}

#[test]
fn command_key_of_another_shape_is_refused() {
    let root = usual_root("command_shape");
    refuses_row("skreff:command:taper:chain   not built yet: the chain of taper\n", &root, "skreff:command:X");
    refuses_row("skreff:command:Taper         not built yet: optimum tapering\n", &root, "skreff:command:X");
    refuses_row("skreff:command:taper_chain   not built yet: optimum tapering\n", &root, "skreff:command:X");
}

#[test]
fn liberty_key_one_letter_past_an_allowed_one_is_refused() {
    let root = usual_root("liberty_edges");
    refuses_row("skreff:liberty:edge_capacitances   not met yet: the edge rule\n", &root, "not on the list of unbuilt groups");
    refuses_row("skreff:liberty:leakage_powers      not built yet: leakage\n", &root, "not on the list of unbuilt groups");
    refuses_row("skreff:liberty:edge_capacitance:hd   not met yet: the edge rule\n", &root, "not on the list of unbuilt groups");
    refuses_row("skreff:liberty                      not built yet: power\n", &root, "not a form that may stand");
}

#[test]
fn effort_key_limits() {
    let root = usual_root("effort_edges");
    passes_row("skreff:effort:hdll/a21oi_1/A2   not met yet: 6% at h = 9\n", &root);
    passes_row("skreff:effort:hd/dlygate4sd3_1/A   not met yet: 6% at h = 9\n", &root);
    refuses_row("skreff:effort:hd/nor3_1/c   not met yet: lower-case pin\n", &root, "PIN c");
    refuses_row("skreff:effort:hd/nor3_1/1A   not met yet: pin led by a digit\n", &root, "PIN 1A");
    refuses_row("skreff:effort:hd/Nor3_1/C   not met yet: upper-case cell\n", &root, "CELL Nor3_1");
    refuses_row("skreff:effort:hd/sky130_fd_sc_hd__nor3_1/C   not met yet: full cell name\n", &root, "short cell name");
    refuses_row("skreff:effort:hd/nor3_1   not met yet: no pin\n", &root, "skreff:effort:LIB/CELL/PIN");
    refuses_row("skreff:effort:hd/nor3_1/C/rise   not met yet: an edge too\n", &root, "skreff:effort:LIB/CELL/PIN");
    refuses_row("skreff:effort:hdl/nor3_1/C   not met yet: one letter short of hdll\n", &root, "hdl is neither hd nor hdll");
}

#[test]
fn present_key_limits() {
    let root = usual_root("present_edges");
    passes_row("hdll:liberty:sky130_fd_sc_hdll__o21ai_1/ff_100C_1v95/present   not built yet: o21ai_1\n", &root);
    refuses_row("hd:liberty:sky130_fd_pr__nfet_01v8/tt_027C_1v80/present   not built yet: a device\n", &root, "not a sky130_fd_sc_ cell");
    refuses_row("hd:liberty:sky130_fd_sc_/tt_027C_1v80/present   not built yet: no cell\n", &root, "not a sky130_fd_sc_ cell");
    refuses_row("hd:liberty:sky130_fd_sc_hd__inv_1/tt_27C_1v80/present   not built yet: short temperature\n", &root, "corner tt_27C_1v80");
    refuses_row("hd:liberty:sky130_fd_sc_hd__inv_1/tt_027C_1v80/presentx   not built yet: inv_1\n", &root, "no tool: reason");
    refuses_row("hd:lib:sky130_fd_sc_hd__inv_1/tt_027C_1v80/present   not built yet: inv_1\n", &root, "lib, which is no check of signoff's models configurations");
}

// A present row is judged as one even with a tool: reason, so a garbled corner cannot pass as a tool row
#[test]
fn present_row_with_tool_reason_keeps_its_form() {
    let root = usual_root("present_tool");
    refuses_row("hd:liberty:sky130_fd_sc_hd__inv_1/tt_027_1v80/present   tool: the corner is unreadable\n", &root, "corner tt_027_1v80");
}

#[test]
fn wildcard_stands_only_while_its_configuration_is_absent() {
    let absent = usual_root("wildcard_absent");
    let present = scratch_root("wildcard_present", &["hd", "hdll", "hd_automotive"]);
    let row = case("wildcard_of_absent_config.txt");
    passes_row(&row, &absent);
    refuses_row(&row, &present, "signoff/hd_automotive.toml exists");
    refuses_row("hd:*                     tool: signoff cannot serve the hd libraries\n", &present, "signoff/hd.toml exists");
}

#[test]
fn tool_row_limits() {
    let root = usual_root("tool_edges");
    passes_row("hd:liberty               tool: OpenSTA cannot read the header, tests/liberty.rs stands in\n", &root);
    passes_row("hd:goals:core_area_um2   tool: the goal has nothing to measure in a models run\n", &root);
    refuses_row("hd_automotive:logic:sky130_fd_sc_hd__inv_1   tool: the logic check cannot serve inv_1\n", &root, "signoff/hd_automotive.toml does not exist");
    refuses_row("hd:logic:sky130_fd_sc_hd__inv_1   not met yet, tool: the logic check cannot serve inv_1\n", &root, "no tool: reason");
    refuses_row("hd:logic:sky130_fd_sc_hd__inv_1   tool:\n", &root, "no tool: reason");
    refuses_row("hd:logics:sky130_fd_sc_hd__inv_1   tool: the logic check cannot serve inv_1\n", &root, "no check of signoff's models configurations");
}

#[test]
fn unreadable_configuration_is_refused() {
    let root = usual_root("unreadable");
    std::fs::create_dir(root.join("signoff/hd_automotive.toml")).unwrap();
    let rows = [
        "hd_automotive:*          not built yet: no corners\n",
        "hd_automotive:liberty:sky130_fd_sc_hd__inv_1/tt_n40C_1v80/present   not built yet: inv_1\n",
        "hd_automotive:logic:sky130_fd_sc_hd__inv_1   tool: the logic check cannot serve inv_1\n",
    ];
    for row in rows {
        refuses_row(row, &root, "cannot read signoff/hd_automotive.toml");
    }
}

#[test]
fn every_offending_row_is_named() {
    let root = usual_root("two");
    let text = format!("{}{}{}", case("arcs.txt"), case("not_built.txt"), case("skreff_accuracy.txt"));
    let error = format!("{:#}", pending::check(&text, &root).unwrap_err());
    assert!(error.starts_with("2 offending rows"), "{error}");
    assert!(error.contains("line 1: hd:arcs:") && error.contains("line 12: skreff:accuracy "), "{error}");
}

// LIBERTY WRITER
fn inverter() -> Cell {
    let slews: Vec<f64> = (0..7).map(|k| 0.01 * 2f64.powi(k)).collect();
    let loads: Vec<f64> = (0..7).map(|k| 0.0005 * 2f64.powi(k)).collect();
    let table = |offset: f64| -> Vec<Vec<f64>> {
        slews.iter().map(|slew| loads.iter().map(|load| offset + 0.5 * slew + 4.0 * load).collect()).collect()
    };
    let arc = Arc {
        related_pin: "A".to_string(),
        sense: Sense::NegativeUnate,
        index_1: slews.clone(),
        index_2: loads.clone(),
        cell_rise: table(0.02),
        cell_fall: table(0.015),
        rise_transition: table(0.03),
        fall_transition: table(0.02),
    };
    Cell {
        name: "sky130_fd_sc_hd__inv_1".to_string(),
        area: 3.7536,
        inputs: vec![InputPin { name: "A".to_string(), capacitance: 0.0024, rise_capacitance: 0.0023, fall_capacitance: 0.0025 }],
        outputs: vec![OutputPin {
            name: "Y".to_string(),
            function: "!A".to_string(),
            max_capacitance: 0.07,
            max_transition: 1.5,
            arcs: vec![arc],
        }],
        max_transition: 1.5,
    }
}

// Once the writer gains one of these groups, its name must leave the list, and its pending row is then refused
#[test]
fn unbuilt_liberty_groups_are_not_written() {
    let text = write_cell(&inverter()).unwrap();
    assert!(text.contains("cell_rise (\""), "groups are not written as NAME (...): {text}");
    assert!(!UNBUILT_LIBERTY_GROUPS.is_empty());
    for group in UNBUILT_LIBERTY_GROUPS {
        assert!(!text.contains(&format!("{group} (")) && !text.contains(&format!("{group}(")), "the writer writes {group}");
    }
}

// COMMAND
fn skreff(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_skreff")).args(args).current_dir(project_root()).output().unwrap()
}

#[test]
fn built_commands_match_the_binary() {
    let output = skreff(&["--help"]);
    assert!(output.status.success());
    let help = String::from_utf8_lossy(&output.stdout);

    // Command names sit two spaces in, continued descriptions deeper
    let mut commands: Vec<&str> = help
        .lines()
        .skip_while(|line| line.trim() != "Commands:")
        .skip(1)
        .take_while(|line| !line.trim().is_empty())
        .filter(|line| line.starts_with("  ") && !line[2..].starts_with(' '))
        .filter_map(|line| line.split_whitespace().next())
        .filter(|&name| name != "help")
        .collect();
    let mut built = BUILT_COMMANDS.to_vec();
    commands.sort_unstable();
    built.sort_unstable();
    assert_eq!(commands, built, "{help}");
}

#[test]
fn command_fails_on_a_refused_row() {
    let output = skreff(&["pending", "tests/cases/pending/skreff_command_verify_paths.txt"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("skreff:command:verify:paths"));
    assert!(stderr.contains("line 1: skreff:command:verify:paths is a skreff:command:X row and verify is built"), "{stderr}");
}

#[test]
fn command_passes_an_allowed_row() {
    let output = skreff(&["pending", "tests/cases/pending/effort.txt"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("1 rows, none refused"), "{stdout}");
}

#[test]
fn command_fails_on_a_missing_file() {
    let output = skreff(&["pending", "tests/cases/pending/missing.txt"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("tests/cases/pending/missing.txt is missing"), "{stderr}");
    assert!(pending::load(Path::new("tests/cases/pending/missing.txt")).is_err());
}
