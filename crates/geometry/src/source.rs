use std::path::Path;

pub fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

pub fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read: {error}", path.display()))
}

/// `#` opens a comment in TOML and in LEF alike.
pub fn blank(text: &str) -> bool {
    text.lines().all(|line| line.trim().is_empty() || line.trim_start().starts_with('#'))
}

pub fn parse_error(path: &Path, text: &str, error: toml::de::Error) -> String {
    if text.trim().is_empty() {
        return format!("{}: the file is empty", path.display());
    }
    if blank(text) {
        return format!("{}: the file holds only comments", path.display());
    }

    let start = error.span().map(|span| span.start.min(text.len()));
    let detail = error.message().lines().map(str::trim).filter(|line| !line.is_empty()).collect::<Vec<_>>().join(", ");

    // toml leaves the message empty where a file ends after `key =`, and names the wrong kind of value where
    // only blank lines follow, so the end of the file is judged here
    let message = if start.and_then(|start| text.get(start..)).is_some_and(blank) {
        if detail.is_empty() {
            "the file ends where a value should follow `=`, so it was cut short".to_string()
        } else {
            format!("the file ends inside a table, key or value ({detail}), so it was cut short")
        }
    } else if detail.is_empty() {
        "the TOML parser stops here and gives no reason".to_string()
    } else {
        detail
    };

    match start {
        Some(start) => format!("{}:{}: {message}", path.display(), line_of(text, start)),
        None => format!("{}: {message}", path.display()),
    }
}

pub fn nanometres(value: f64) -> Option<i64> {
    let scaled = value * 1000.0;
    let rounded = scaled.round();
    if (scaled - rounded).abs() > 1e-6 || !value.is_finite() {
        return None;
    }
    Some(rounded as i64)
}
