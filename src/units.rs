use anyhow::{Result, bail};
use nom::character::complete::{char, one_of};
use nom::combinator::{all_consuming, opt};
use nom::number::complete::double;
use nom::{IResult, Parser};

const PREFIXES: [(char, f64); 5] = [('f', 1e-15), ('p', 1e-12), ('n', 1e-9), ('u', 1e-6), ('m', 1e-3)];

pub fn parse_time(text: &str) -> Result<f64> {
    parse_scaled(text, 's', "time")
}

pub fn parse_capacitance(text: &str) -> Result<f64> {
    parse_scaled(text, 'F', "capacitance")
}

fn parse_scaled(text: &str, unit: char, quantity: &str) -> Result<f64> {
    let trimmed = text.trim();
    if trimmed.is_empty() {
        bail!("empty {quantity} value");
    }

    let (number, prefix) = match scaled_number(trimmed, unit) {
        Ok((_, (number, prefix, _))) => (number, prefix),
        Err(_) => bail!(
            "{quantity} '{trimmed}' is not a number with a scale suffix f, p, n, u or m (optionally followed by '{unit}')"
        ),
    };
    let Some(prefix) = prefix else {
        bail!("{quantity} '{trimmed}' has no scale suffix, write it as e.g. 40p{unit}");
    };

    if !number.is_finite() {
        bail!("{quantity} '{trimmed}' is not finite");
    }
    if number < 0.0 {
        bail!("{quantity} '{trimmed}' is negative");
    }

    let scale = PREFIXES.iter().find(|(symbol, _)| *symbol == prefix).map(|(_, scale)| *scale).unwrap_or(1.0);
    let value = scale_exact(number, scale);
    if !value.is_finite() {
        bail!("{quantity} '{trimmed}' overflows");
    }
    Ok(value)
}

fn scaled_number(text: &str, unit: char) -> IResult<&str, (f64, Option<char>, Option<char>)> {
    all_consuming((double, opt(one_of("fpnum")), opt(char(unit)))).parse(text)
}

// Divide by the exact reciprocal so that 40p gives the same double as 40e-12
fn scale_exact(number: f64, scale: f64) -> f64 {
    number / (1.0 / scale).round()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn time_suffixes() {
        assert_eq!(parse_time("40p").unwrap(), 40e-12);
        assert_eq!(parse_time("40ps").unwrap(), 40e-12);
        assert!((parse_time("0.04n").unwrap() - 40e-12).abs() < 1e-24);
        assert_eq!(parse_time("1.5n").unwrap(), 1.5e-9);
        assert_eq!(parse_time("2u").unwrap(), 2e-6);
        assert_eq!(parse_time("3m").unwrap(), 3e-3);
        assert_eq!(parse_time("0p").unwrap(), 0.0);
    }

    #[test]
    fn capacitance_suffixes() {
        assert_eq!(parse_capacitance("12f").unwrap(), 12e-15);
        assert_eq!(parse_capacitance("12fF").unwrap(), 12e-15);
        assert!((parse_capacitance("0.012p").unwrap() - 12e-15).abs() < 1e-27);
        assert_eq!(parse_capacitance(" 5pF ").unwrap(), 5e-12);
    }

    #[test]
    fn bare_number_fails() {
        let error = parse_time("40").unwrap_err().to_string();
        assert!(error.contains("no scale suffix"), "{error}");
        assert!(parse_capacitance("12F").is_err());
    }

    #[test]
    fn unknown_suffix_fails() {
        assert!(parse_time("40x").is_err());
        assert!(parse_time("40P").is_err());
        assert!(parse_time("40k").is_err());
        assert!(parse_time("40pF").is_err());
        assert!(parse_capacitance("12fs").is_err());
        assert!(parse_capacitance("12f F").is_err());
    }

    #[test]
    fn empty_fails() {
        let error = parse_time("").unwrap_err().to_string();
        assert!(error.contains("empty"), "{error}");
        assert!(parse_capacitance("   ").is_err());
        assert!(parse_capacitance("p").is_err());
    }

    #[test]
    fn negative_fails() {
        let error = parse_time("-1p").unwrap_err().to_string();
        assert!(error.contains("negative"), "{error}");
        assert!(parse_capacitance("-0.001f").is_err());
    }

    #[test]
    fn non_finite_fails() {
        assert!(parse_time("infp").is_err());
        assert!(parse_time("NaNp").is_err());
        assert!(parse_capacitance("1e400f").is_err());
    }
}
