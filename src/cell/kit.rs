use std::io::{BufRead, BufReader, Read};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

const DEFAULT_PDK_ROOT: &str = "/opt/pdk";
const HEADER_CORNER: &str = "tt_025C_1v80";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Lib {
    Hd,
    Hdll,
}

impl Lib {
    pub fn parse(text: &str) -> Result<Lib> {
        match text {
            "hd" | "sky130_fd_sc_hd" => Ok(Lib::Hd),
            "hdll" | "sky130_fd_sc_hdll" => Ok(Lib::Hdll),
            _ => bail!("unknown library '{text}', expected hd or hdll"),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Lib::Hd => "hd",
            Lib::Hdll => "hdll",
        }
    }

    pub fn library(&self) -> &'static str {
        match self {
            Lib::Hd => "sky130_fd_sc_hd",
            Lib::Hdll => "sky130_fd_sc_hdll",
        }
    }

    pub fn prefix(&self) -> &'static str {
        match self {
            Lib::Hd => "sky130_fd_sc_hd__",
            Lib::Hdll => "sky130_fd_sc_hdll__",
        }
    }

    pub fn full_cell(&self, short: &str) -> String {
        if short.starts_with(self.prefix()) { short.to_string() } else { format!("{}{short}", self.prefix()) }
    }
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub pdk_root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Kit {
        let pdk_root = match std::env::var_os("PDK_ROOT") {
            Some(root) if !root.is_empty() => PathBuf::from(root),
            _ => PathBuf::from(DEFAULT_PDK_ROOT),
        };
        Kit { pdk_root }
    }

    fn library_root(&self, lib: Lib) -> PathBuf {
        match lib {
            Lib::Hd => self.pdk_root.join("sky130A/libs.ref").join(lib.library()),
            Lib::Hdll => self.pdk_root.join(lib.library()),
        }
    }

    pub fn netlist_path(&self, lib: Lib) -> PathBuf {
        match lib {
            Lib::Hd => self.library_root(lib).join("spice/sky130_fd_sc_hd.spice"),
            Lib::Hdll => self.library_root(lib).join("cdl/sky130_fd_sc_hdll.cdl"),
        }
    }

    pub fn lef_path(&self, lib: Lib) -> PathBuf {
        match lib {
            Lib::Hd => self.library_root(lib).join("lef/sky130_fd_sc_hd.lef"),
            Lib::Hdll => self.library_root(lib).join("lef/sky130_fd_sc_hdll_merged.lef"),
        }
    }

    pub fn liberty_path(&self, lib: Lib, corner_name: &str) -> PathBuf {
        match lib {
            Lib::Hd => self.library_root(lib).join(format!("lib/sky130_fd_sc_hd__{corner_name}.lib")),
            Lib::Hdll => self.library_root(lib).join(format!("nldm/sky130_fd_sc_hdll__{corner_name}.lib.gz")),
        }
    }

    pub fn header_liberty(&self, lib: Lib) -> PathBuf {
        self.liberty_path(lib, HEADER_CORNER)
    }

    pub fn model_lib(&self) -> PathBuf {
        self.pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
    }

    pub fn read(&self, path: &Path) -> Result<String> {
        let mut text = String::new();
        self.open(path)?
            .read_to_string(&mut text)
            .with_context(|| format!("cannot read kit file {}", path.display()))?;
        Ok(text)
    }

    /// A kit file as text lines, through gzip where its name ends in .gz (hdll's Liberty).
    fn open(&self, path: &Path) -> Result<Box<dyn BufRead>> {
        if !path.is_file() {
            bail!("kit file {} is missing (PDK_ROOT is {})", path.display(), self.pdk_root.display());
        }
        let file = std::fs::File::open(path).with_context(|| format!("cannot open kit file {}", path.display()))?;
        if path.extension().is_some_and(|extension| extension == "gz") {
            Ok(Box::new(BufReader::new(flate2::read::MultiGzDecoder::new(file))))
        } else {
            Ok(Box::new(BufReader::new(file)))
        }
    }

    // The kit Liberty files run to tens of MB, so only the lines before the first cell are read
    fn read_liberty_head(&self, path: &Path) -> Result<String> {
        let mut head = String::new();
        for line in self.open(path)?.lines() {
            let line = line.with_context(|| format!("cannot read kit file {}", path.display()))?;
            let starts_cell =
                line.trim_start().strip_prefix("cell").is_some_and(|rest| rest.trim_start().starts_with('('));
            head.push_str(&line);
            head.push('\n');
            if starts_cell {
                break;
            }
        }
        Ok(head)
    }
}

// LIBRARY HEADER

/// The library-level units, thresholds and derate that our Liberty copies from the kit.
pub type KitHeader = crate::liberty::HeaderUnits;

pub fn read_kit_header(kit: &Kit, lib: Lib) -> Result<KitHeader> {
    let path = kit.header_liberty(lib);
    let head = kit.read_liberty_head(&path)?;
    crate::liberty::read_header(&head, &path.display().to_string())
}

// LEF

pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == cell => inside = true,
            ["END", name] if inside && *name == cell => bail!("LEF macro {cell} has no SIZE"),
            ["SIZE", width, "BY", height, ";"] if inside => {
                let parse = |text: &str| text.parse::<f64>().ok().filter(|number| number.is_finite() && *number > 0.0);
                let (Some(width), Some(height)) = (parse(width), parse(height)) else {
                    bail!("LEF line {}: SIZE of macro {cell} is not two positive numbers", index + 1);
                };
                return Ok(width * height);
            }
            _ => {}
        }
    }
    if inside {
        bail!("LEF macro {cell} is not closed");
    }
    bail!("LEF has no macro {cell}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_size() {
        let text = "MACRO demo__inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND demo__inv_1\n";
        assert!((lef_area(text, "demo__inv_1").unwrap() - 3.7536).abs() < 1e-12);
        assert!(lef_area(text, "demo__inv_2").is_err());
        assert!(lef_area(&text.replace("2.720", "-2.720"), "demo__inv_1").is_err());
        assert!(lef_area(&text.replace("  SIZE 1.380 BY 2.720 ;\n", ""), "demo__inv_1").is_err());
    }

    #[test]
    fn library_names() {
        assert_eq!(Lib::parse("hd").unwrap(), Lib::Hd);
        assert_eq!(Lib::parse("hdll").unwrap(), Lib::Hdll);
        assert!(Lib::parse("nokit").is_err());
        assert!(Lib::parse("HD").is_err());
        assert_eq!(Lib::Hd.full_cell("inv_1"), "sky130_fd_sc_hd__inv_1");
        assert_eq!(Lib::Hdll.full_cell("sky130_fd_sc_hdll__inv_1"), "sky130_fd_sc_hdll__inv_1");
    }

    #[test]
    fn kit_paths() {
        let kit = Kit { pdk_root: PathBuf::from("/pdk") };
        assert_eq!(
            kit.liberty_path(Lib::Hd, "ss_n40C_1v44"),
            PathBuf::from("/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib")
        );
        assert_eq!(
            kit.header_liberty(Lib::Hdll),
            PathBuf::from("/pdk/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz")
        );
        assert_eq!(kit.netlist_path(Lib::Hdll), PathBuf::from("/pdk/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"));
        assert_eq!(
            kit.lef_path(Lib::Hd),
            PathBuf::from("/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
        );
        assert_eq!(kit.model_lib(), PathBuf::from("/pdk/sky130A/libs.tech/combined/sky130.lib.spice"));
    }
}
