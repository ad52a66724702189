use geometry::source::{nanometres, parse_error, read};
use geometry::rules::Kind;
use geometry::Rules;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// GDS layer and datatype.
pub type Purpose = (i16, i16);

#[derive(Clone, Debug)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

#[derive(Clone, Debug)]
pub struct Tracks {
    pub offset: i64,
    pub pitch: i64,
}

impl Tracks {
    pub fn holds(&self, position: i64) -> bool {
        (position - self.offset).rem_euclid(self.pitch) == 0
    }
}

#[derive(Clone, Debug)]
pub struct Layer {
    pub name: String,
    pub drawing: Vec<Purpose>,
    pub pin: Vec<Purpose>,
    pub label: Vec<Purpose>,
    pub metal: bool,
    /// Vertical tracks by their x positions and horizontal tracks by their y positions, on pin layers only.
    pub tracks_x: Option<Tracks>,
    pub tracks_y: Option<Tracks>,
    /// Supply pins on this layer are switched supplies, which lie on tracks and never on a rail.
    pub virtual_supply: bool,
}

impl Layer {
    pub fn shapes(&self) -> impl Iterator<Item = &Purpose> {
        self.drawing.iter().chain(self.pin.iter())
    }

    pub fn pin_layer(&self) -> bool {
        self.tracks_x.is_some() || self.tracks_y.is_some()
    }
}

#[derive(Clone, Debug)]
pub struct Abutment {
    pub layer: String,
    /// Drawn in bands that merge across abutment, such as wells and implants, so that every library measures
    /// the layer's profiles in pairs.
    pub bands: bool,
    pub purposes: Vec<Purpose>,
    pub width_rule: String,
    pub width: i64,
    pub spacing_rule: String,
    pub spacing: i64,
    /// Jogs shorter than the spacing are findings.
    pub jogs: bool,
}

/// How the abutment check judges the shapes that do not reach a cell edge.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Context {
    /// Every pair of edge profiles merged and measured, and each finding located.
    Located,
    /// Shapes that reach an edge merged and measured in pairs; the others judged from the sum of the two
    /// cells' least clearances, one row for each cell edge.
    Summarised,
}

#[derive(Clone, Debug)]
pub struct Description {
    pub path: PathBuf,
    pub name: String,
    pub context: Context,
    pub gds: Vec<PathBuf>,
    pub lef: Vec<PathBuf>,
    pub grid: i64,
    pub boundary: Purpose,
    pub sites: Vec<Site>,
    pub layers: Vec<Layer>,
    pub abutment: Vec<Abutment>,
    pub rules: Rules,
}

impl Description {
    pub fn layer(&self, name: &str) -> Option<&Layer> {
        self.layers.iter().find(|layer| layer.name == name)
    }

    pub fn site(&self, name: &str) -> Option<&Site> {
        self.sites.iter().find(|site| site.name == name)
    }

    /// Every GDS purpose that the description names, so that a reader can tell a known layer from an unknown one.
    pub fn purposes(&self) -> BTreeMap<Purpose, String> {
        let mut purposes = BTreeMap::new();
        for layer in &self.layers {
            for purpose in layer.drawing.iter().chain(&layer.pin).chain(&layer.label) {
                purposes.insert(*purpose, layer.name.clone());
            }
        }
        for abutment in &self.abutment {
            for purpose in &abutment.purposes {
                purposes.insert(*purpose, abutment.layer.clone());
            }
        }
        purposes.insert(self.boundary, "boundary".into());
        purposes
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    name: String,
    context: String,
    gds: Vec<String>,
    lef: Vec<String>,
    rules: String,
    grid: f64,
    boundary: [i16; 2],
    site: Vec<SiteRow>,
    layer: Vec<LayerRow>,
    abutment: Vec<AbutmentRow>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SiteRow {
    name: String,
    width: f64,
    height: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TracksRow {
    offset: f64,
    pitch: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LayerRow {
    name: String,
    #[serde(default)]
    drawing: Vec<[i16; 2]>,
    #[serde(default)]
    pin: Vec<[i16; 2]>,
    #[serde(default)]
    label: Vec<[i16; 2]>,
    #[serde(default)]
    metal: bool,
    tracks_x: Option<TracksRow>,
    tracks_y: Option<TracksRow>,
    #[serde(default)]
    virtual_supply: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct AbutmentRow {
    layer: String,
    #[serde(default)]
    bands: bool,
    purposes: Vec<[i16; 2]>,
    width: String,
    spacing: String,
}

impl Description {
    /// Reads `path`. Paths in it are relative to `root` and may hold `$PDK_ROOT`, and each must match at least
    /// one file.
    pub fn load(path: &Path, root: &Path) -> Result<Description, String> {
        let text = read(path)?;
        let file: File = toml::from_str(&text).map_err(|error| parse_error(path, &text, error))?;
        let fail = |message: String| format!("{}: {message}", path.display());
        let length = |what: &str, value: f64| -> Result<i64, String> {
            nanometres(value).filter(|nm| *nm > 0).ok_or_else(|| fail(format!("{what} {value} is not a positive length in whole nanometres")))
        };

        let grid = length("grid", file.grid)?;
        let mut sites = Vec::new();
        for row in &file.site {
            sites.push(Site { name: row.name.clone(), width: length("site width", row.width)?, height: length("site height", row.height)? });
        }
        if sites.is_empty() {
            return Err(fail("no site".into()));
        }

        let purpose = |pair: &[i16; 2]| (pair[0], pair[1]);
        let tracks = |row: &Option<TracksRow>| -> Result<Option<Tracks>, String> {
            match row {
                None => Ok(None),
                Some(row) => Ok(Some(Tracks {
                    offset: nanometres(row.offset).ok_or_else(|| fail(format!("track offset {} is not in whole nanometres", row.offset)))?,
                    pitch: length("track pitch", row.pitch)?,
                })),
            }
        };
        let mut layers: Vec<Layer> = Vec::new();
        for row in &file.layer {
            if layers.iter().any(|layer| layer.name == row.name) {
                return Err(fail(format!("layer {} is described twice", row.name)));
            }
            if row.drawing.is_empty() && row.pin.is_empty() {
                return Err(fail(format!("layer {} has neither drawing nor pin purposes", row.name)));
            }
            if row.virtual_supply && row.tracks_x.is_none() && row.tracks_y.is_none() {
                return Err(fail(format!("layer {} carries virtual supplies but has no tracks", row.name)));
            }
            layers.push(Layer {
                name: row.name.clone(),
                drawing: row.drawing.iter().map(purpose).collect(),
                pin: row.pin.iter().map(purpose).collect(),
                label: row.label.iter().map(purpose).collect(),
                metal: row.metal,
                tracks_x: tracks(&row.tracks_x)?,
                tracks_y: tracks(&row.tracks_y)?,
                virtual_supply: row.virtual_supply,
            });
        }

        let rules_path = expand(&file.rules, root).map_err(fail)?;
        let rules = Rules::load(&rules_path)?;
        let relaxed = |name: &str, kind: Kind, layer: &str| -> Result<i64, String> {
            let rule = rules
                .rows
                .iter()
                .find(|rule| rule.name == name && rule.layers.len() == 1 && rule.layers[0].name() == layer)
                .ok_or_else(|| fail(format!("{} has no rule {name} on {layer}", rules_path.display())))?;
            // a cut of exact size has no width row, and its exact value stands as the width
            if rule.kind != kind && !(kind == Kind::Width && rule.kind == Kind::Exact) {
                return Err(fail(format!("rule {name} is a {:?} rule, not a {kind:?} rule", rule.kind)));
            }
            Ok(rule.relaxed)
        };
        let mut abutment = Vec::new();
        for row in &file.abutment {
            abutment.push(Abutment {
                layer: row.layer.clone(),
                bands: row.bands,
                purposes: row.purposes.iter().map(purpose).collect(),
                width_rule: row.width.clone(),
                width: relaxed(&row.width, Kind::Width, &row.layer)?,
                spacing_rule: row.spacing.clone(),
                spacing: relaxed(&row.spacing, Kind::Spacing, &row.layer)?,
                jogs: true,
            });
        }

        let files = |patterns: &[String], what: &str| -> Result<Vec<PathBuf>, String> {
            let mut found = Vec::new();
            for pattern in patterns {
                let expanded = expand(pattern, root).map_err(fail)?;
                let matches: Vec<PathBuf> = glob::glob(&expanded.to_string_lossy())
                    .map_err(|error| fail(format!("{what} pattern {pattern}: {error}")))?
                    .filter_map(Result::ok)
                    .collect();
                if matches.is_empty() {
                    return Err(fail(format!("{what} {pattern} matches no file")));
                }
                found.extend(matches);
            }
            Ok(found)
        };
        let context = match file.context.as_str() {
            "located" => Context::Located,
            "summarised" => Context::Summarised,
            other => return Err(fail(format!("context {other} is neither located nor summarised"))),
        };
        Ok(Description {
            path: path.to_path_buf(),
            name: file.name,
            context,
            gds: files(&file.gds, "GDS")?,
            lef: files(&file.lef, "LEF")?,
            grid,
            boundary: purpose(&file.boundary),
            sites,
            layers,
            abutment,
            rules,
        })
    }
}

/// `$PDK_ROOT` replaced from the environment, and a relative path joined to `root`.
fn expand(pattern: &str, root: &Path) -> Result<PathBuf, String> {
    let mut text = pattern.to_string();
    if text.contains("$PDK_ROOT") {
        let pdk_root = std::env::var("PDK_ROOT").map_err(|_| format!("{pattern} names $PDK_ROOT, which is not set"))?;
        text = text.replace("$PDK_ROOT", &pdk_root);
    }
    if text.contains('$') {
        return Err(format!("{pattern} holds a variable other than $PDK_ROOT"));
    }
    let path = PathBuf::from(text);
    Ok(if path.is_absolute() { path } else { root.join(path) })
}
