use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::collections::{HashMap, HashSet};
use std::sync::atomic::{AtomicU64, Ordering};

use crate::liberty::bilinear;

pub const MAX_POINTS: usize = 13;
pub const RELATIVE_TOLERANCE: f64 = 0.01;
pub const ABSOLUTE_TOLERANCE: f64 = 0.0005; // ns
pub const KIT_SLEWS: [f64; 7] = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]; // ns
pub const MIN_LOAD: f64 = 0.0005; // pF
pub const INITIAL_LOADS: usize = 7;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axis {
    Slew,
    Load,
}

/// values[table][i][j] is at index_1[i] (ns) and index_2[j] (pF).
#[derive(Clone, Debug)]
pub struct Refined {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<Vec<f64>>>,
    /// per table, over every interval midpoint of the final grid, as a share of tolerance
    pub worst_midpoint_miss: Vec<f64>,
    /// in order of addition
    pub added: Vec<(Axis, f64)>,
    pub solved: Solved,
}

/// Points that a refinement solved, classed by the final grid.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Solved {
    pub grid: u64,
    pub midpoints: u64, // on a grid line of one axis, halfway along the other
    pub centres: u64,
}

static TOTAL: [AtomicU64; 3] = [const { AtomicU64::new(0) }; 3];

/// Points solved by every refinement that this process has finished.
pub fn total_solved() -> Solved {
    let read = |k: usize| TOTAL[k].load(Ordering::Relaxed);
    Solved { grid: read(0), midpoints: read(1), centres: read(2) }
}

fn classify(index_1: &[f64], index_2: &[f64], points: &HashMap<(u64, u64), Vec<f64>>) -> Solved {
    let on = |axis: &[f64], value: f64| axis.iter().any(|a| a.to_bits() == value.to_bits());
    let mut solved = Solved::default();
    for &(slew, load) in points.keys() {
        match (on(index_1, f64::from_bits(slew)), on(index_2, f64::from_bits(load))) {
            (true, true) => solved.grid += 1,
            (false, false) => solved.centres += 1,
            _ => solved.midpoints += 1,
        }
    }
    solved
}

pub type Evaluate<'a> = dyn Fn(f64, f64) -> Result<Vec<f64>> + Sync + 'a;

pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    match count {
        0 => Vec::new(),
        1 => vec![first],
        _ => (0..count)
            .map(|k| {
                if k == count - 1 {
                    last
                } else {
                    first * (last / first).powf(k as f64 / (count - 1) as f64)
                }
            })
            .collect(),
    }
}

pub fn initial_loads(max_capacitance: f64) -> Vec<f64> {
    geometric(MIN_LOAD, max_capacitance, INITIAL_LOADS)
}

pub fn interval_miss(exact: f64, interpolated: f64) -> f64 {
    (exact - interpolated).abs() / (RELATIVE_TOLERANCE * exact.abs()).max(ABSOLUTE_TOLERANCE)
}

fn check_axis(index: &[f64], what: &str) -> Result<()> {
    if index.len() < 2 || index.len() > MAX_POINTS {
        bail!("{what} axis has {} points, expected 2 to {}", index.len(), MAX_POINTS);
    }
    for (k, &value) in index.iter().enumerate() {
        if !value.is_finite() {
            bail!("{what} axis point {k} is {value}");
        }
        if k > 0 && value <= index[k - 1] {
            bail!(
                "{what} axis is not increasing: point {k} ({value}) follows {}",
                index[k - 1]
            );
        }
    }
    Ok(())
}

// CACHE
fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

struct Cache<'a> {
    evaluate: &'a Evaluate<'a>,
    points: HashMap<(u64, u64), Vec<f64>>,
    tables: Option<usize>,
}

impl Cache<'_> {
    /// Results are checked in list order after the parallel batch, so the error reported
    /// does not depend on thread timing.
    fn fill(&mut self, points: &[(f64, f64)]) -> Result<()> {
        let mut seen = HashSet::new();
        let missing: Vec<(f64, f64)> = points
            .iter()
            .copied()
            .filter(|&(slew, load)| !self.points.contains_key(&key(slew, load)) && seen.insert(key(slew, load)))
            .collect();

        let evaluate = self.evaluate;
        let results: Vec<Result<Vec<f64>>> = missing
            .par_iter()
            .map(|&(slew, load)| {
                evaluate(slew, load).with_context(|| format!("evaluation at slew {slew} ns, load {load} pF failed"))
            })
            .collect();

        for (&(slew, load), result) in missing.iter().zip(results) {
            let values = result?;
            let tables = *self.tables.get_or_insert(values.len());
            if values.is_empty() || values.len() != tables {
                bail!(
                    "evaluation at slew {slew} ns, load {load} pF gave {} values, expected {}",
                    values.len(),
                    tables.max(1)
                );
            }
            if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
                bail!("evaluation at slew {slew} ns, load {load} pF gave {bad}");
            }
            self.points.insert(key(slew, load), values);
        }
        Ok(())
    }

    fn get(&self, slew: f64, load: f64) -> &[f64] {
        &self.points[&key(slew, load)]
    }
}

fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

// REFINEMENT
pub fn refine(mut index_1: Vec<f64>, mut index_2: Vec<f64>, evaluate: &Evaluate<'_>) -> Result<Refined> {
    check_axis(&index_1, "slew")?;
    check_axis(&index_2, "load")?;
    let mut cache = Cache {
        evaluate,
        points: HashMap::new(),
        tables: None,
    };
    let mut added = Vec::new();

    loop {
        let slew_midpoints = midpoints(&index_1);
        let load_midpoints = midpoints(&index_2);

        // grid and midpoints
        let mut points = Vec::new();
        for &slew in &index_1 {
            points.extend(index_2.iter().map(|&load| (slew, load)));
            points.extend(load_midpoints.iter().map(|&load| (slew, load)));
        }
        for &slew in &slew_midpoints {
            points.extend(index_2.iter().map(|&load| (slew, load)));
            points.extend(load_midpoints.iter().map(|&load| (slew, load)));
        }
        cache.fill(&points)?;

        let tables = cache.tables.unwrap_or(0);
        let values: Vec<Vec<Vec<f64>>> = (0..tables)
            .map(|t| {
                index_1
                    .iter()
                    .map(|&slew| index_2.iter().map(|&load| cache.get(slew, load)[t]).collect())
                    .collect()
            })
            .collect();

        // misses per interval and per table
        let mut worst_midpoint_miss = vec![0.0f64; tables];
        let mut miss_at = |slew: f64, load: f64| -> f64 {
            let exact = cache.get(slew, load);
            let mut worst = 0.0f64;
            for t in 0..tables {
                let miss = interval_miss(exact[t], bilinear(&index_1, &index_2, &values[t], slew, load));
                worst_midpoint_miss[t] = worst_midpoint_miss[t].max(miss);
                worst = worst.max(miss);
            }
            worst
        };
        let mut slew_misses: Vec<f64> = slew_midpoints
            .iter()
            .map(|&slew| index_2.iter().map(|&load| miss_at(slew, load)).fold(0.0, f64::max))
            .collect();
        let mut load_misses: Vec<f64> = load_midpoints
            .iter()
            .map(|&load| index_1.iter().map(|&slew| miss_at(slew, load)).fold(0.0, f64::max))
            .collect();

        // a cell centre counts for the axis whose edge midpoints around it miss more
        for (i, &slew) in slew_midpoints.iter().enumerate() {
            for (j, &load) in load_midpoints.iter().enumerate() {
                let miss = miss_at(slew, load);
                let along_slew = miss_at(slew, index_2[j]).max(miss_at(slew, index_2[j + 1]));
                let along_load = miss_at(index_1[i], load).max(miss_at(index_1[i + 1], load));
                if along_slew >= along_load {
                    slew_misses[i] = slew_misses[i].max(miss);
                } else {
                    load_misses[j] = load_misses[j].max(miss);
                }
            }
        }

        // worst interval on an axis with room
        let mut choice: Option<(Axis, usize, f64)> = None;
        for (axis, misses, room) in [
            (Axis::Slew, &slew_misses, index_1.len() < MAX_POINTS),
            (Axis::Load, &load_misses, index_2.len() < MAX_POINTS),
        ] {
            if !room {
                continue;
            }
            for (k, &miss) in misses.iter().enumerate() {
                if miss > 1.0 && choice.is_none_or(|(_, _, worst)| miss > worst) {
                    choice = Some((axis, k, miss));
                }
            }
        }

        match choice {
            None => {
                let solved = classify(&index_1, &index_2, &cache.points);
                for (k, value) in [solved.grid, solved.midpoints, solved.centres].into_iter().enumerate() {
                    TOTAL[k].fetch_add(value, Ordering::Relaxed);
                }
                return Ok(Refined {
                    index_1,
                    index_2,
                    values,
                    worst_midpoint_miss,
                    added,
                    solved,
                });
            }
            Some((Axis::Slew, k, _)) => {
                index_1.insert(k + 1, slew_midpoints[k]);
                added.push((Axis::Slew, slew_midpoints[k]));
            }
            Some((Axis::Load, k, _)) => {
                index_2.insert(k + 1, load_midpoints[k]);
                added.push((Axis::Load, load_midpoints[k]));
            }
        }
    }
}
