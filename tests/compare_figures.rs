mod common;

use std::sync::OnceLock;

use skreff::cell::corner::Corner;
use skreff::cell::kit::{Kit, Lib};
use skreff::cell::netlist::Polarity;
use skreff::chapter::compare::figures::{self, CornerFigures, LibraryFigures, PinFigures};
use skreff::chapter::effort;
use skreff::chapter::fit;
use skreff::solver::characterise::{Paths, Session};
use common::{root, scratch_dir};

const CASES: &str = "tests/cases/compare/figures";

fn case(name: &str) -> (String, String) {
    let origin = format!("{CASES}/{name}");
    let text = std::fs::read_to_string(root().join(&origin)).unwrap();
    (text, origin)
}

fn read_case(name: &str) -> anyhow::Result<figures::EffortFigures> {
    let (text, origin) = case(name);
    figures::read_effort(&text, &origin, "tt_027C_1v80")
}

fn pair(cell: &str, pin: &str) -> (String, String) {
    (cell.to_string(), pin.to_string())
}

fn pin(cell: &str, name: &str, effort: Option<(f64, f64)>) -> PinFigures {
    PinFigures { cell: cell.to_string(), pin: name.to_string(), effort }
}

fn expected_pins() -> Vec<(String, String)> {
    vec![pair("inv_1", "A"), pair("nor3_1", "A"), pair("nor3_1", "B"), pair("nor3_1", "C")]
}

// EFFORT CSV
#[test]
fn good_effort_csv_parses_to_its_values() {
    let figures = read_case("good.csv").unwrap();
    assert_eq!(figures.corner, "tt_027C_1v80");
    assert_eq!(figures.tau, 1.75e-11);
    assert_eq!(figures.fo4, 7.85e-11);
    assert_eq!(figures.p_inverter, 0.48);
    let want = vec![
        pin("inv_1", "A", Some((1.0, 0.48))),
        pin("nor3_1", "A", Some((1.9, 2.3))),
        pin("nor3_1", "B", Some((1.75, 1.9))),
        pin("nor3_1", "C", Some((1.6, 1.2))),
    ];
    assert_eq!(figures.pins, want);

    // the full list of pins, in the order asked for
    let (_, origin) = case("good.csv");
    let mut asked = expected_pins();
    asked.reverse();
    let mut reversed = want.clone();
    reversed.reverse();
    assert_eq!(figures.pins_of(&origin, &asked, &[]).unwrap(), reversed);
}

#[test]
fn held_back_pin_shows_as_held_back() {
    let (_, origin) = case("held_back.csv");
    let figures = read_case("held_back.csv").unwrap();
    let pins = figures.pins_of(&origin, &expected_pins(), &[pair("nor3_1", "C")]).unwrap();
    assert_eq!(pins[3], pin("nor3_1", "C", None));
    assert_eq!(pins[2], pin("nor3_1", "B", Some((1.75, 1.9))));

    // missing rows of a pin that is not on the pending list
    let error = format!("{:#}", figures.pins_of(&origin, &expected_pins(), &[]).unwrap_err());
    assert!(error.contains(&origin) && error.contains("nor3_1 C") && error.contains("pending"), "{error}");

    // rows of a pin that is on the pending list
    let (_, good) = case("good.csv");
    let error = format!("{:#}", read_case("good.csv").unwrap().pins_of(&good, &expected_pins(), &[pair("nor3_1", "C")]).unwrap_err());
    assert!(error.contains(&good) && error.contains("nor3_1 C"), "{error}");

    // rows of a pin the netlist does not have
    let short = vec![pair("inv_1", "A"), pair("nor3_1", "A"), pair("nor3_1", "B")];
    let error = format!("{:#}", read_case("good.csv").unwrap().pins_of(&good, &short, &[]).unwrap_err());
    assert!(error.contains(&good) && error.contains("no pin C"), "{error}");
}

#[test]
fn bad_effort_csvs_fail_naming_file_and_line() {
    let cases = [
        ("missing_tau.csv", vec!["no tau row", "lines 2 to 27"]),
        ("duplicate_g.csv", vec!["line 29", "second g row for nor3_1 B mean", "line 21"]),
        ("garbled_number.csv", vec!["line 15", "1.9O0000e0", "not a number"]),
        ("other_corner.csv", vec!["line 12", "tt_125C_1v80"]),
        ("not_finite.csv", vec!["line 3", "not finite"]),
        ("missing_edge.csv", vec!["nor3_1 A has no g row for the fall edge", "lines 2 to 27"]),
    ];
    for (name, fragments) in cases {
        let error = match read_case(name) {
            Ok(_) => panic!("{name} was read without an error"),
            Err(error) => format!("{error:#}"),
        };
        assert!(error.contains(&format!("{CASES}/{name}")), "{name}: {error}");
        for fragment in fragments {
            assert!(error.contains(fragment), "{name}: {fragment:?} not in {error}");
        }
    }
}

#[test]
fn garbled_rows_are_refused() {
    let (good, _) = case("good.csv");
    let header = good.lines().next().unwrap();
    let refused = [
        ("", "line 1"),
        ("corner,cell,pin,edge,name,value\n", "line 1"),
        (&format!("{header}\ntt_027C_1v80,,,,tau,1e-11\n"), "line 2: 6 fields"),
        (&format!("{header}\n\n"), "line 2: 1 fields"),
        (&format!("{header}\n"), "no tau row (the file has only its header)"),
        (&format!("{header}\ntt_027C_1v80,,,,tau,1e-11,ps\n"), "line 2: tau in \"ps\""),
        (&format!("{header}\ntt_027C_1v80,,,,tau,-1e-11,s\n"), "line 2: tau"),
        (&format!("{header}\ntt_027C_1v80,inv_1,,,fo4,1e-11,s\n"), "line 2: fo4 belongs to no cell"),
        (&format!("{header}\ntt_027C_1v80,inv_1,A,both,g,1,\n"), "line 2: edge \"both\""),
        (&format!("{header}\ntt_027C_1v80,inv_1,A,mean,h,1,\n"), "line 2: unknown figure"),
        (&format!("{header}\ntt_027C_1v80,inv_1,A,mean,g,inf,\n"), "line 2: value inf is not finite"),
    ];
    for (text, fragment) in refused {
        let error = format!("{:#}", figures::read_effort(text, "nokit.csv", "tt_027C_1v80").unwrap_err());
        assert!(error.contains("nokit.csv") && error.contains(fragment), "{fragment:?} not in {error}");
    }
}

#[test]
fn missing_effort_file_asks_for_fit_check() {
    let build = scratch_dir("figures_missing");
    let error = format!("{:#}", figures::load_effort(&build, Lib::Hdll, "tt_125C_1v80").unwrap_err());
    let path = effort::csv_path(&build, "hdll", "tt_125C_1v80");
    assert!(error.contains(&path.display().to_string()), "{error}");
    assert!(error.contains("make fit-check") && error.contains("skreff fit hdll --check"), "{error}");
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn gather_without_effort_csvs_asks_for_fit_check() {
    let build = scratch_dir("figures_gather");
    let paths = Paths::new(root(), build.clone());
    let cells = vec!["inv_1".to_string()];
    let error = format!("{:#}", figures::gather(&paths, &Kit::from_env(), Lib::Hd, &cells, &|_| {}).unwrap_err());
    let path = effort::csv_path(&build, "hd", fit::CORNERS[0]);
    assert!(error.contains(&path.display().to_string()) && error.contains("make fit-check"), "{error}");
    assert!(!build.join("tables").exists(), "tables swept before the effort figures were read");
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn gather_needs_inv_1() {
    let cells = vec!["nand2_2".to_string()];
    let error = format!("{:#}", figures::gather(&project_paths(), &Kit::from_env(), Lib::Hdll, &cells, &|_| {}).unwrap_err());
    assert!(error.contains("inv_1"), "{error}");
}

// RENDER
/// Figures whose every printed value differs between libraries and corners.
fn made_up(lib: Lib, shift: f64, held_back: bool) -> LibraryFigures {
    let corners = fit::CORNERS
        .iter()
        .enumerate()
        .map(|(index, name)| {
            let k = index as f64;
            let effort = |offset: f64| Some((1.5 + 0.1 * k + 0.01 * shift + offset, 2.0 + 0.1 * k + 0.01 * shift + offset));
            CornerFigures {
                corner: name.to_string(),
                nfet_reff_width: 2000.0 + 100.0 * k + 10.0 * shift,
                pfet_reff_width: 6000.0 + 200.0 * k + 10.0 * shift,
                gamma: 2.5 + 0.1 * k + 0.001 * shift,
                tau: (15.0 + 2.0 * k + 0.1 * shift) * 1e-12,
                fo4: (70.0 + 10.0 * k + 0.1 * shift) * 1e-12,
                p_inverter: 0.4 + 0.1 * k + 0.01 * shift,
                pins: vec![pin("inv_1", "A", effort(-0.5)), pin("nor3_1", "C", if held_back { None } else { effort(0.5) })],
            }
        })
        .collect();
    LibraryFigures { lib, corners, areas: vec![("inv_1".to_string(), 3.7536 + 0.1 * shift), ("nor3_1".to_string(), 5.0048 + 0.2 * shift)] }
}

/// The markdown table whose header begins with `first`, as rows of trimmed cells, header first.
fn table(text: &str, first: &str) -> Vec<Vec<String>> {
    let start = text.lines().position(|line| line.starts_with(&format!("| {first} |"))).unwrap_or_else(|| panic!("no table of {first}:\n{text}"));
    text.lines()
        .skip(start)
        .take_while(|line| line.starts_with('|'))
        .filter(|line| !line.starts_with("|---"))
        .map(|line| line.trim_matches('|').split('|').map(|cell| cell.trim().to_string()).collect())
        .collect()
}

fn entry(rows: &[Vec<String>], keys: &[&str], column: &str) -> String {
    let index = rows[0].iter().position(|c| c == column).unwrap_or_else(|| panic!("no column {column} in {:?}", rows[0]));
    let row = rows.iter().find(|row| row.iter().zip(keys).all(|(cell, key)| cell == key)).unwrap_or_else(|| panic!("no row {keys:?}"));
    row[index].clone()
}

const COLUMNS: [&str; 6] = ["hd at -40 °C", "hdll at -40 °C", "hd at 27 °C", "hdll at 27 °C", "hd at 125 °C", "hdll at 125 °C"];

#[test]
fn render_sets_each_value_in_its_column() {
    let text = figures::render(&made_up(Lib::Hd, 1.0, true), &made_up(Lib::Hdll, 5.0, false)).unwrap();
    assert!(text.starts_with("## The chapter's figures\n"), "{text}");
    assert!(!text.contains("\n# "), "{text}");
    assert!(text.contains("Inverter speed and propagation delay"), "{text}");

    let library = table(&text, "figure");
    assert_eq!(library[0][1..], COLUMNS.map(String::from));
    let want: [(&str, [&str; 6]); 6] = [
        ("Reff·W of the nfet (kΩ·µm)", ["2.01", "2.05", "2.11", "2.15", "2.21", "2.25"]),
        ("Reff·W of the pfet (kΩ·µm)", ["6.01", "6.05", "6.21", "6.25", "6.41", "6.45"]),
        ("gamma", ["2.501", "2.505", "2.601", "2.605", "2.701", "2.705"]),
        ("tau (ps)", ["15.1", "15.5", "17.1", "17.5", "19.1", "19.5"]),
        ("FO4 delay (ps)", ["70.1", "70.5", "80.1", "80.5", "90.1", "90.5"]),
        ("p of inv_1", ["0.41", "0.45", "0.51", "0.55", "0.61", "0.65"]),
    ];
    for (label, values) in want {
        for (column, value) in COLUMNS.iter().zip(values) {
            assert_eq!(entry(&library, &[label], column), value, "{label} {column}");
        }
    }

    let pins = table(&text, "cell | pin");
    let inverter = ["1.01 / 1.51", "1.05 / 1.55", "1.11 / 1.61", "1.15 / 1.65", "1.21 / 1.71", "1.25 / 1.75"];
    let nor = [figures::HELD_BACK, "2.05 / 2.55", figures::HELD_BACK, "2.15 / 2.65", figures::HELD_BACK, "2.25 / 2.75"];
    for (index, column) in COLUMNS.iter().enumerate() {
        assert_eq!(entry(&pins, &["inv_1", "A"], column), inverter[index], "inv_1 A {column}");
        assert_eq!(entry(&pins, &["nor3_1", "C"], column), nor[index], "nor3_1 C {column}");
    }

    let areas = table(&text, "cell | hd (µm²)");
    assert_eq!(entry(&areas, &["inv_1"], "hd (µm²)"), "3.854");
    assert_eq!(entry(&areas, &["inv_1"], "hdll (µm²)"), "4.254");
    assert_eq!(entry(&areas, &["inv_1"], "hdll / hd"), "1.10");
    assert_eq!(entry(&areas, &["nor3_1"], "hd (µm²)"), "5.205");
    assert_eq!(entry(&areas, &["nor3_1"], "hdll (µm²)"), "6.005");
    assert_eq!(entry(&areas, &["nor3_1"], "hdll / hd"), "1.15");
}

#[test]
fn render_refuses_unlike_libraries() {
    let hd = made_up(Lib::Hd, 1.0, true);
    let hdll = made_up(Lib::Hdll, 5.0, false);
    assert!(figures::render(&hdll, &hd).is_err(), "swapped libraries");
    assert!(figures::render(&hd, &hd).is_err(), "hd twice");

    let mut fewer = hdll.clone();
    fewer.corners.pop();
    assert!(format!("{:#}", figures::render(&hd, &fewer).unwrap_err()).contains("same corners"));

    let mut other_cells = hdll.clone();
    other_cells.areas[1].0 = "nor2_1".to_string();
    assert!(format!("{:#}", figures::render(&hd, &other_cells).unwrap_err()).contains("same cells"));

    let mut other_pins = hdll.clone();
    other_pins.corners[1].pins[1].pin = "B".to_string();
    assert!(format!("{:#}", figures::render(&hd, &other_pins).unwrap_err()).contains("other pins"));

    let mut not_finite = hdll.clone();
    not_finite.corners[2].fo4 = f64::NAN;
    assert!(format!("{:#}", figures::render(&hd, &not_finite).unwrap_err()).contains("not finite"));
}

// PROJECT
const CELLS: [&str; 6] = ["inv_1", "inv_4", "nand2_2", "nor3_1", "a21oi_1", "o21ai_1"];

/// A scratch build folder holding the effort CSVs of tests/cases/compare/effort, so that the
/// tests need no earlier run; device tables are swept into it on demand.
fn project_paths() -> Paths {
    static BUILD: OnceLock<std::path::PathBuf> = OnceLock::new();
    let build = BUILD.get_or_init(|| {
        let build = scratch_dir("compare_figures");
        for lib in [Lib::Hd, Lib::Hdll] {
            for corner in fit::CORNERS {
                let target = effort::csv_path(&build, lib.name(), corner);
                std::fs::create_dir_all(target.parent().unwrap()).unwrap();
                let source = root().join("tests/cases/compare/effort").join(lib.name()).join(format!("effort_{corner}.csv"));
                std::fs::copy(&source, &target).unwrap_or_else(|e| panic!("{}: {e}", source.display()));
            }
        }
        build
    });
    Paths::new(root(), build.clone())
}

/// The project's figures of one library, gathered once for every test.
fn project(lib: Lib) -> &'static LibraryFigures {
    static HD: OnceLock<Result<LibraryFigures, String>> = OnceLock::new();
    static HDLL: OnceLock<Result<LibraryFigures, String>> = OnceLock::new();
    let cell = if lib == Lib::Hd { &HD } else { &HDLL };
    let cells: Vec<String> = CELLS.iter().map(|c| c.to_string()).collect();
    let gathered = cell.get_or_init(|| figures::gather(&project_paths(), &Kit::from_env(), lib, &cells, &|line| eprintln!("{line}")).map_err(|e| format!("{e:#}")));
    gathered.as_ref().unwrap_or_else(|error| panic!("gather of {} failed: {error}", lib.name()))
}

#[test]
fn gather_reads_both_libraries_of_the_project() {
    let pending = std::fs::read_to_string(root().join(skreff::checks::pending::DEFAULT_PATH)).unwrap();
    for lib in [Lib::Hd, Lib::Hdll] {
        let figures = project(lib);
        let held_back = effort::listed_pins(&pending, lib.name()).unwrap();
        assert_eq!(figures.lib, lib);
        assert_eq!(figures.corners.iter().map(|c| c.corner.as_str()).collect::<Vec<_>>(), fit::CORNERS);
        assert_eq!(figures.areas.iter().map(|(c, _)| c.as_str()).collect::<Vec<_>>(), CELLS);

        for corner in &figures.corners {
            // tau, FO4 and g and p exactly as the CSV has them
            let path = effort::csv_path(&project_paths().build, lib.name(), &corner.corner);
            let effort = figures::read_effort(&std::fs::read_to_string(&path).unwrap(), &path.display().to_string(), &corner.corner).unwrap();
            assert_eq!((corner.tau, corner.fo4, corner.p_inverter), (effort.tau, effort.fo4, effort.p_inverter));
            for found in &corner.pins {
                let listed = held_back.contains(&(found.cell.clone(), found.pin.clone()));
                assert_eq!(found.effort.is_none(), listed, "{} {} {}", lib.name(), found.cell, found.pin);
                if found.effort.is_some() {
                    let row = effort.pins.iter().find(|p| p.cell == found.cell && p.pin == found.pin).and_then(|p| p.effort);
                    assert_eq!(row, found.effort, "{} {} {}", lib.name(), found.cell, found.pin);
                }
            }

            // inv_1's mean g is 1 by the definition of tau
            let inverter = corner.pins.iter().find(|p| p.cell == "inv_1").unwrap().effort.unwrap();
            assert!((inverter.0 - 1.0).abs() < 1e-6, "{} {}: g of inv_1 {}", lib.name(), corner.corner, inverter.0);
            assert!((corner.gamma - corner.pfet_reff_width / corner.nfet_reff_width).abs() < 1e-12);
        }
        // the nfet's Reff rises with temperature, and the pfet is the weaker device at every corner
        for pair in figures.corners.windows(2) {
            assert!(pair[1].nfet_reff_width > pair[0].nfet_reff_width, "{} {:?}", lib.name(), figures.corners);
        }
        assert!(figures.corners.iter().all(|c| c.gamma > 1.0), "{} {:?}", lib.name(), figures.corners);
    }

    // the pins of nor3_1 in hd
    let hd = project(Lib::Hd);
    let nor: Vec<&PinFigures> = hd.corners[0].pins.iter().filter(|p| p.cell == "nor3_1").collect();
    assert_eq!(nor.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), ["A", "B", "C"]);

    let text = figures::render(project(Lib::Hd), project(Lib::Hdll)).unwrap();
    let areas = table(&text, "cell | hd (µm²)");
    assert_eq!(entry(&areas, &["inv_1"], "hd (µm²)"), "3.754", "hd inv_1 is 1.38 by 2.72 µm in the kit's LEF");
    println!("{text}");
}

#[test]
fn hd_nfet_reff_width_matches_ngspice() {
    // VDD over ngspice's drain current at Vgs = Vds = 1.8 V, times the kit's 0.65 µm of hd inv_1's nfet
    let corner = Corner::parse("tt_027C_1v80").unwrap();
    let session = Session::new(Kit::from_env(), Lib::Hd, corner, project_paths()).unwrap();
    let inverter = session.prepare("inv_1", &mut |line| eprintln!("{line}")).unwrap();
    let nfet = inverter.cell.devices.iter().find(|d| d.key.polarity() == Polarity::N).unwrap();
    let current = fit::ngspice_idsat(&session, std::slice::from_ref(&nfet.key)).unwrap()[0];
    let hand = 1.8 / current * 0.65;

    let figures = project(Lib::Hd);
    let ours = figures.corners.iter().find(|c| c.corner == "tt_027C_1v80").unwrap().nfet_reff_width;
    assert!((ours - hand).abs() <= 0.02 * hand, "Reff·W {ours:.1} Ω·µm against {hand:.1} Ω·µm by hand from ngspice's {:.1} µA", current * 1e6);
    eprintln!("hd inv_1 nfet at tt_027C_1v80: Reff·W {ours:.1} Ω·µm, by hand {hand:.1} Ω·µm");
}
