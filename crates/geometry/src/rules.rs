use crate::layer::Layer;
use crate::source;
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Width,
    Spacing,
    Enclosure,
    Extension,
    Exact,
    Length,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Deck {
    Magic,
    Klayout,
}

/// Which sides of the inner shape an enclosure must hold on.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sides {
    All,
    /// Both sides in one direction or the other.
    Opposite,
    /// Never two sides that meet at a corner of the outer shape.
    Adjacent,
}

#[derive(Clone, Debug)]
pub struct Rule {
    pub name: String,
    pub kind: Kind,
    pub layers: Vec<Layer>,
    pub minimum: i64,
    pub relaxed: i64,
    pub deck: Deck,
    pub sides: Sides,
    /// The part of each layer that the rule judges, as an expression of layer names, where it is not the whole
    /// layer.
    pub on: Vec<String>,
    /// Only edges that lie on the outline of this layer are measured.
    pub edges_on: Option<String>,
    /// Edges that butt this layer are not measured.
    pub butting: Option<String>,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Rules {
    pub path: PathBuf,
    pub rows: Vec<Rule>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    rule: Vec<toml::Spanned<Row>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Row {
    name: String,
    kind: String,
    layers: Vec<String>,
    minimum: f64,
    relaxed: f64,
    deck: String,
    source: String,
    #[serde(default)]
    sides: Option<String>,
    #[serde(default)]
    on: Vec<String>,
    edges_on: Option<String>,
    butting: Option<String>,
    #[serde(default)]
    #[allow(dead_code)]
    note: Option<String>,
}

const GRID: i64 = 5;

/// The kit minimum times 1.2, rounded up to the manufacturing grid.
pub fn relaxed_value(minimum: i64) -> i64 {
    (minimum * 12 + 10 * GRID - 1) / (10 * GRID) * GRID
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules, String> {
        let text = source::read(path)?;
        Rules::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Rules, String> {
        let file: File = toml::from_str(text).map_err(|error| source::parse_error(path, text, error))?;
        let mut rows: Vec<Rule> = Vec::new();
        for spanned in file.rule {
            let line = source::line_of(text, spanned.span().start);
            let fail = |message: String| format!("{}:{line}: {message}", path.display());
            let row = spanned.into_inner();
            let kind = match row.kind.as_str() {
                "width" => Kind::Width,
                "spacing" => Kind::Spacing,
                "enclosure" => Kind::Enclosure,
                "extension" => Kind::Extension,
                "exact" => Kind::Exact,
                "length" => Kind::Length,
                other => return Err(fail(format!("rule {}: unknown kind '{other}'", row.name))),
            };
            let deck = match row.deck.as_str() {
                "magic" => Deck::Magic,
                "klayout" => Deck::Klayout,
                other => return Err(fail(format!("rule {}: unknown deck '{other}'", row.name))),
            };
            let mut layers = Vec::new();
            for name in &row.layers {
                let layer = Layer::from_name(name).ok_or_else(|| fail(format!("rule {}: unknown layer '{name}'", row.name)))?;
                layers.push(layer);
            }
            let expected = match kind {
                Kind::Width | Kind::Exact | Kind::Length => 1..=1,
                Kind::Spacing => 1..=2,
                Kind::Enclosure | Kind::Extension => 2..=2,
            };
            if !expected.contains(&layers.len()) {
                return Err(fail(format!("rule {}: {} layers for kind {}", row.name, layers.len(), row.kind)));
            }
            let minimum = source::nanometres(row.minimum).filter(|value| *value > 0);
            let minimum = minimum.ok_or_else(|| fail(format!("rule {}: minimum {} is not a positive whole nm", row.name, row.minimum)))?;
            let relaxed = source::nanometres(row.relaxed).ok_or_else(|| fail(format!("rule {}: relaxed {} is not a whole nm", row.name, row.relaxed)))?;
            let wanted = match kind {
                Kind::Exact | Kind::Length => minimum,
                _ => relaxed_value(minimum),
            };
            if relaxed != wanted {
                return Err(fail(format!(
                    "rule {}: relaxed {} um, but the minimum {} um gives {} um",
                    row.name,
                    row.relaxed,
                    row.minimum,
                    wanted as f64 / 1000.0
                )));
            }
            let sides = match row.sides.as_deref() {
                None => Sides::All,
                Some("opposite") if kind == Kind::Enclosure => Sides::Opposite,
                Some("adjacent") if kind == Kind::Enclosure => Sides::Adjacent,
                Some(other) => return Err(fail(format!("rule {}: sides '{other}' on a {} rule", row.name, row.kind))),
            };
            let on = if row.on.is_empty() { layers.iter().map(|layer| layer.name().to_string()).collect() } else { row.on.clone() };
            if on.len() != layers.len() {
                return Err(fail(format!("rule {}: {} expressions in on for {} layers", row.name, on.len(), layers.len())));
            }
            if row.source.trim().is_empty() {
                return Err(fail(format!("rule {}: no source", row.name)));
            }
            if let Some(first) = rows.iter().find(|rule| rule.name == row.name && rule.deck == deck) {
                return Err(fail(format!("rule {}: the same deck already has it at line {}", row.name, first.line)));
            }
            rows.push(Rule {
                name: row.name,
                kind,
                layers,
                minimum,
                relaxed,
                deck,
                sides,
                on,
                edges_on: row.edges_on,
                butting: row.butting,
                line,
            });
        }
        Ok(Rules { path: path.to_path_buf(), rows })
    }

    /// The row that sets the drawing value of a rule: the largest relaxed value of the rows of that name.
    pub fn drawing_rule(&self, name: &str) -> Result<&Rule, String> {
        self.rows
            .iter()
            .filter(|rule| rule.name == name)
            .max_by_key(|rule| rule.relaxed)
            .ok_or_else(|| format!("{}: no rule named {name}", self.path.display()))
    }

    /// Drawing value in nm.
    pub fn drawing(&self, name: &str) -> Result<i64, String> {
        self.drawing_rule(name).map(|rule| rule.relaxed)
    }

    /// File and line of a row, for messages.
    pub fn at(&self, rule: &Rule) -> String {
        format!("{}:{}", self.path.display(), rule.line)
    }
}
