//! Locations in TOML sources, for messages that name the file and line.

use std::path::Path;

pub fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

pub fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {error}", path.display()))
}

pub fn parse_error(path: &Path, text: &str, error: toml::de::Error) -> String {
    let line = error.span().map(|span| line_of(text, span.start)).unwrap_or(0);
    let message = error.message().to_string();
    format!("{}:{line}: {message}", path.display())
}

/// Micrometres to nanometres, refusing values that are not whole nanometres.
pub fn nanometres(value: f64) -> Option<i64> {
    let scaled = value * 1000.0;
    let rounded = scaled.round();
    if (scaled - rounded).abs() > 1e-6 || !value.is_finite() {
        return None;
    }
    Some(rounded as i64)
}
