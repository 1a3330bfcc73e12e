// Deck templates

use anyhow::{Result, anyhow};

/// Fill a deck template; every placeholder must be given
pub fn render(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{key}}}"), value);
    }
    if let Some(start) = text.find('{') {
        let rest = &text[start..];
        let end = rest.find('}').map(|e| e + 1).unwrap_or(rest.len().min(24));
        if rest[1..end.saturating_sub(1)].chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(anyhow!("deck template placeholder {} was not filled", &rest[..end]));
        }
    }
    Ok(text)
}

/// Round to three significant digits so the step is a plain number in the deck
pub fn round3(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(2 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_refuses_unfilled_placeholders() {
        assert_eq!(render("* a {x}\n", &[("x", "1".into())]).unwrap(), "* a 1\n");
        assert!(render("* a {x} {y}\n", &[("x", "1".into())]).is_err());
    }

    #[test]
    fn round3_keeps_three_digits() {
        assert_eq!(round3(1.95789e-11), 1.96e-11);
        assert_eq!(round3(9.994), 9.99);
    }
}
