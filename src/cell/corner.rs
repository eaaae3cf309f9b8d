use anyhow::{Context, Result, bail};

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const DEFAULT_TEMP: f64 = 27.0;
const QUALIFIED_TEMPS: std::ops::RangeInclusive<f64> = -40.0..=125.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    pub fn parse(name: &str) -> Result<Corner> {
        let garbled = || format!("corner '{name}' is not of the form tt_027C_1v80 (process_temperature_supply)");

        let fields: Vec<&str> = name.split('_').collect();
        let [process, temp_field, vdd_field] = fields[..] else {
            bail!(garbled());
        };

        // temperature field
        let temp_text = temp_field.strip_suffix('C').with_context(garbled)?;
        let (sign, digits) = match temp_text.strip_prefix('n') {
            Some(rest) => (-1.0, rest),
            None => (1.0, temp_text),
        };
        if !(2..=3).contains(&digits.len()) || !digits.bytes().all(|byte| byte.is_ascii_digit()) {
            bail!(garbled());
        }
        let temp = sign * digits.parse::<f64>().with_context(garbled)?;

        // supply field
        let (volts, centivolts) = vdd_field.split_once('v').with_context(garbled)?;
        let all_digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());
        if !all_digits(volts) || centivolts.len() != 2 || !all_digits(centivolts) {
            bail!(garbled());
        }
        let vdd =
            volts.parse::<f64>().with_context(garbled)? + centivolts.parse::<f64>().with_context(garbled)? / 100.0;

        let corner = Corner::from_parts(process, temp, Some(vdd)).with_context(garbled)?;
        if corner.name != name {
            bail!("corner '{name}' is not in canonical form, expected '{}'", corner.name);
        }
        Ok(corner)
    }

    pub fn from_parts(process: &str, temp: f64, vdd: Option<f64>) -> Result<Corner> {
        if !PROCESSES.contains(&process) {
            bail!("unknown process '{process}', expected one of {}", PROCESSES.join(" "));
        }

        if !temp.is_finite() || temp.fract() != 0.0 {
            bail!("temperature {temp} C must be a whole number of degrees");
        }
        if temp <= -273.0 || temp >= 1000.0 {
            bail!("temperature {temp} C is outside -272..=999 C");
        }

        // Default to the automotive supply of the process. The skew corners have none, so they need --vdd.
        let vdd = match (vdd, process) {
            (Some(vdd), _) => vdd,
            (None, "tt") => 1.80,
            (None, "ss") => 1.60,
            (None, "ff") => 1.95,
            (None, _) => bail!("process {process} has no default supply, give --vdd"),
        };
        if !vdd.is_finite() || vdd <= 0.0 || vdd >= 10.0 {
            bail!("supply {vdd} V is outside 0..10 V");
        }
        let centivolts = (vdd * 100.0).round();
        if (vdd * 100.0 - centivolts).abs() > 1e-6 {
            bail!("supply {vdd} V must be a whole number of 10 mV");
        }
        let vdd = centivolts / 100.0;

        Ok(Corner { name: Corner::format_name(process, temp, vdd), process: process.to_string(), vdd, temp })
    }

    pub fn format_name(process: &str, temp: f64, vdd: f64) -> String {
        let centivolts = (vdd * 100.0).round() as i64;
        format!("{process}_{}_{}v{:02}", Corner::temp_tag(temp), centivolts / 100, centivolts % 100)
    }

    /// Temperature part of a corner name: 27 -> "027C", -40 -> "n40C".
    pub fn temp_tag(temp: f64) -> String {
        let degrees = temp.round() as i64;
        if degrees < 0 { format!("n{:02}C", -degrees) } else { format!("{degrees:03}C") }
    }

    pub fn is_extrapolated(&self) -> bool {
        !QUALIFIED_TEMPS.contains(&self.temp)
    }

    /// Note for an extrapolated temperature
    pub fn extrapolation_note(&self) -> Option<String> {
        if !self.is_extrapolated() {
            return None;
        }
        Some(format!(
            "note: {} lies outside {} to {} C and is extrapolated",
            self.name,
            QUALIFIED_TEMPS.start(),
            QUALIFIED_TEMPS.end()
        ))
    }

    pub fn resolve(corner: Option<&str>, temp: Option<f64>, vdd: Option<f64>) -> Result<Corner> {
        match corner {
            None => Corner::from_parts("tt", temp.unwrap_or(DEFAULT_TEMP), vdd),
            Some(process) if PROCESSES.contains(&process) => {
                let Some(temp) = temp else {
                    bail!(
                        "corner '{process}' names only the process, give --temp too (or a full name such as tt_027C_1v80)"
                    );
                };
                Corner::from_parts(process, temp, vdd)
            }
            // a bare word is meant as a process, so an unknown one is named as such
            Some(word) if !word.contains('_') => Corner::from_parts(word, temp.unwrap_or(DEFAULT_TEMP), vdd),
            Some(name) => {
                if temp.is_some() || vdd.is_some() {
                    bail!(
                        "corner '{name}' already sets temperature and supply, drop --temp and --vdd or give only the process"
                    );
                }
                Corner::parse(name)
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_kit_names() {
        let corner = Corner::parse("tt_027C_1v80").unwrap();
        assert_eq!((corner.process.as_str(), corner.temp, corner.vdd), ("tt", 27.0, 1.80));

        let corner = Corner::parse("ss_n40C_1v44").unwrap();
        assert_eq!((corner.process.as_str(), corner.temp, corner.vdd), ("ss", -40.0, 1.44));

        let corner = Corner::parse("ff_100C_1v95").unwrap();
        assert_eq!((corner.temp, corner.vdd), (100.0, 1.95));

        let corner = Corner::parse("tt_125C_1v80").unwrap();
        assert_eq!(corner.name, "tt_125C_1v80");
        assert_eq!(Corner::parse("sf_025C_1v80").unwrap().process, "sf");
    }

    #[test]
    fn garbled_names_fail() {
        for name in [
            "tt_27_1v8",
            "xx_027C_1v80",
            "tt_027C_1v8",
            "tt_027_1v80",
            "tt_027C",
            "",
            "tt_027C_1v80_x",
            "tt_0a7C_1v80",
            "tt_027C_v80",
            "TT_027C_1v80",
        ] {
            let error = Corner::parse(name).unwrap_err();
            assert!(format!("{error:#}").contains("is not of the form"), "{name}: {error:#}");
        }
    }

    #[test]
    fn non_canonical_name_fails() {
        let error = Corner::parse("tt_0027C_1v80").unwrap_err().to_string();
        assert!(error.contains("is not of the form"), "{error}");
        let error = Corner::parse("tt_n040C_1v80").unwrap_err().to_string();
        assert!(error.contains("canonical"), "{error}");
    }

    #[test]
    fn formats_names() {
        assert_eq!(Corner::format_name("tt", 27.0, 1.8), "tt_027C_1v80");
        assert_eq!(Corner::format_name("ss", -40.0, 1.44), "ss_n40C_1v44");
        assert_eq!(Corner::format_name("tt", 125.0, 1.8), "tt_125C_1v80");
        assert_eq!(Corner::format_name("ff", 100.0, 1.95), "ff_100C_1v95");
        assert_eq!(Corner::format_name("ff", 0.0, 1.95), "ff_000C_1v95");
        assert_eq!(Corner::format_name("ff", -5.0, 1.6), "ff_n05C_1v60");
    }

    #[test]
    fn default_supplies() {
        assert_eq!(Corner::from_parts("tt", 27.0, None).unwrap().name, "tt_027C_1v80");
        assert_eq!(Corner::from_parts("ss", -40.0, None).unwrap().name, "ss_n40C_1v60");
        assert_eq!(Corner::from_parts("ff", 125.0, None).unwrap().name, "ff_125C_1v95");
        assert_eq!(Corner::from_parts("sf", 27.0, Some(1.8)).unwrap().name, "sf_027C_1v80");
    }

    #[test]
    fn skew_without_supply_fails() {
        let error = Corner::from_parts("fs", 27.0, None).unwrap_err().to_string();
        assert!(error.contains("--vdd"), "{error}");
        assert!(Corner::from_parts("sf", 27.0, None).is_err());
    }

    #[test]
    fn bad_parts_fail() {
        assert!(Corner::from_parts("xx", 27.0, None).is_err());
        assert!(Corner::from_parts("tt", 27.5, None).is_err());
        assert!(Corner::from_parts("tt", f64::NAN, None).is_err());
        assert!(Corner::from_parts("tt", 27.0, Some(0.0)).is_err());
        assert!(Corner::from_parts("tt", 27.0, Some(1.805)).is_err());
        assert!(Corner::from_parts("tt", -273.0, None).is_err());
        assert!(Corner::from_parts("tt", 1000.0, None).is_err());
    }

    #[test]
    fn range_limits() {
        assert!(Corner::from_parts("tt", -272.0, None).is_ok());
        assert!(Corner::from_parts("tt", 999.0, None).is_ok());
        assert!(Corner::from_parts("tt", 27.0, Some(0.01)).is_ok());
        assert!(Corner::from_parts("tt", 27.0, Some(9.99)).is_ok());
        assert!(Corner::from_parts("tt", 27.0, Some(10.0)).is_err());
        assert_eq!(Corner::parse("tt_999C_9v99").unwrap().vdd, 9.99);
        assert_eq!(Corner::parse("ff_n99C_0v01").unwrap().temp, -99.0);
    }

    #[test]
    fn extrapolation_limits() {
        let at = |temp: f64| Corner::from_parts("tt", temp, None).unwrap().is_extrapolated();
        assert!(!at(-40.0));
        assert!(at(-41.0));
        assert!(!at(125.0));
        assert!(at(126.0));
        assert!(!at(27.0));
    }

    #[test]
    fn extrapolation_notes() {
        // Temperatures are whole degrees, so 126 and -41 lie just past the limits.
        let note = |temp: f64| Corner::from_parts("tt", temp, None).unwrap().extrapolation_note();
        assert_eq!(note(126.0).as_deref(), Some("note: tt_126C_1v80 lies outside -40 to 125 C and is extrapolated"));
        assert_eq!(note(-41.0).as_deref(), Some("note: tt_n41C_1v80 lies outside -40 to 125 C and is extrapolated"));
        assert_eq!(note(125.0), None);
        assert_eq!(note(-40.0), None);
        assert_eq!(note(27.0), None);
    }

    #[test]
    fn resolves_command_line() {
        assert_eq!(Corner::resolve(None, None, None).unwrap().name, "tt_027C_1v80");
        assert_eq!(Corner::resolve(Some("ss_n40C_1v44"), None, None).unwrap().name, "ss_n40C_1v44");
        assert_eq!(Corner::resolve(Some("ss"), Some(-40.0), None).unwrap().name, "ss_n40C_1v60");
        assert_eq!(Corner::resolve(Some("ff"), Some(100.0), Some(1.65)).unwrap().name, "ff_100C_1v65");
        assert_eq!(Corner::resolve(None, Some(125.0), None).unwrap().name, "tt_125C_1v80");
    }

    #[test]
    fn conflicting_command_line_fails() {
        assert!(Corner::resolve(Some("tt_027C_1v80"), Some(27.0), None).is_err());
        assert!(Corner::resolve(Some("tt_027C_1v80"), None, Some(1.8)).is_err());
        let error = Corner::resolve(Some("ss"), None, None).unwrap_err().to_string();
        assert!(error.contains("--temp"), "{error}");
        assert!(Corner::resolve(Some("nokit"), None, None).is_err());
    }

    #[test]
    fn unknown_process_is_named() {
        for (temp, vdd) in [(Some(27.0), None), (None, None), (Some(27.0), Some(1.8))] {
            let error = Corner::resolve(Some("xx"), temp, vdd).unwrap_err().to_string();
            assert!(error.contains("unknown process 'xx'") && error.contains("tt ss ff sf fs"), "{error}");
        }
        let error = format!("{:#}", Corner::resolve(Some("xx_027C_1v80"), None, None).unwrap_err());
        assert!(error.contains("unknown process 'xx'"), "{error}");
    }
}
