// Each test binary uses its own share of these.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A fresh folder under the system's temporary folder, unique to this process and moment.
pub fn scratch_dir(label: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
    let dir = std::env::temp_dir().join(format!("skreff_{label}_{}_{nanos}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The value of an ngspice `meas` line NAME = VALUE.
pub fn measured(log: &str, name: &str) -> f64 {
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with(name))
        .unwrap_or_else(|| panic!("no {name} in the ngspice log:\n{log}"));
    let value = line.split('=').nth(1).unwrap().split_whitespace().next().unwrap();
    value.parse().unwrap_or_else(|_| panic!("bad {name}: {line}"))
}

/// The built skreff run from the project's root with its own build folder.
pub fn skreff_in(build: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_skreff")).arg("--build").arg(build).args(args).current_dir(root()).output().unwrap()
}

/// The hd Liberty's thresholds: 50% delay, 20-80% slew, no derate.
pub fn hd_thresholds() -> skreff::solver::measure::Thresholds {
    skreff::solver::measure::Thresholds {
        input_rise: 50.0,
        input_fall: 50.0,
        output_rise: 50.0,
        output_fall: 50.0,
        slew_lower_rise: 20.0,
        slew_lower_fall: 20.0,
        slew_upper_rise: 80.0,
        slew_upper_fall: 80.0,
        derate: 1.0,
    }
}
