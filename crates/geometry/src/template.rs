use crate::rules::Rules;
use crate::shape::snap_up;
use crate::source;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    grid: f64,
    row_height: f64,
    boundary: String,
    site: SiteRow,
    tracks: BTreeMap<String, TrackRow>,
    rails: RailRow,
    pins: PinRow,
    virtual_supply: VirtualRow,
    bands: BTreeMap<String, BandRow>,
    devices: DeviceRow,
    tap: TapRow,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SiteRow {
    name: String,
    width: f64,
    height: f64,
    symmetry: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TrackRow {
    direction: String,
    pitch: f64,
    offset: f64,
    #[serde(default)]
    count: Option<i64>,
    #[serde(default)]
    signal: Option<[i64; 2]>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RailRow {
    layers: Vec<String>,
    width: f64,
    ground: f64,
    power: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PinRow {
    layer: String,
    minimum_tracks: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct VirtualRow {
    layer: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BandRow {
    bottom: f64,
    top: f64,
    overhang: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceRow {
    nmos_bottom: f64,
    nmos_top: f64,
    pmos_bottom: f64,
    pmos_top: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TapRow {
    ptap_bottom: f64,
    ntap_island_bottom: f64,
    ntap_island_top: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Tracks {
    pub pitch: i64,
    pub offset: i64,
}

impl Tracks {
    pub fn position(&self, index: i64) -> i64 {
        self.offset + index * self.pitch
    }

    pub fn is_on(&self, value: i64) -> bool {
        (value - self.offset).rem_euclid(self.pitch) == 0
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Band {
    pub bottom: i64,
    pub top: i64,
    pub overhang: i64,
}

#[derive(Clone, Debug)]
pub struct Template {
    pub path: PathBuf,
    text: String,
    pub grid: i64,
    pub row_height: i64,
    pub site_name: String,
    pub site_width: i64,
    pub site_symmetry: String,
    pub horizontal: Tracks,
    pub horizontal_count: i64,
    pub signal_tracks: [i64; 2],
    pub vertical: Tracks,
    pub rail_width: i64,
    pub ground: i64,
    pub power: i64,
    pub pin_minimum_tracks: i64,
    pub nwell: Band,
    pub hvi: Band,
    pub hvntm: Band,
    pub nsdm: Band,
    pub psdm: Band,
    pub nmos_bottom: i64,
    pub nmos_top: i64,
    pub pmos_bottom: i64,
    pub pmos_top: i64,
    pub ptap_bottom: i64,
    pub ntap_island_bottom: i64,
    pub ntap_island_top: i64,
}

// fixed by the specification
const ROW_HEIGHT: i64 = 4070;
const SITE_WIDTH: i64 = 480;
const MET1_PITCH: i64 = 370;
const MINIMUM_PIN_TRACKS: i64 = 3;

// Magic regrows hvntm around every thick-oxide NMOS and bridges pieces closer than 0.7 um, so the NMOS of two
// mirrored rows must stay 1.10 um apart (own finding A)
const MIRRORED_NMOS_SPACING: i64 = 1100;

/// Line of `key` inside `[section]`, or of the section header where the key is missing.
fn key_line(text: &str, section: &str, key: &str) -> Option<usize> {
    let mut inside = section.is_empty();
    let mut header = None;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.starts_with('[') {
            inside = trimmed.trim_matches(|c| c == '[' || c == ']') == section;
            if inside {
                header = Some(index + 1);
            }
            continue;
        }
        if inside && trimmed.split('=').next().map(str::trim) == Some(key) {
            return Some(index + 1);
        }
    }
    header
}

fn located(path: &Path, text: &str, section: &str, key: &str) -> String {
    match key_line(text, section, key) {
        Some(line) => format!("{}:{line}", path.display()),
        None => format!("{}: no [{section}]", path.display()),
    }
}

struct Reader<'a> {
    path: &'a Path,
    text: &'a str,
    grid: i64,
}

impl Reader<'_> {
    fn fail(&self, section: &str, key: &str, message: String) -> String {
        format!("{}: {message}", located(self.path, self.text, section, key))
    }

    fn length(&self, section: &str, key: &str, value: f64) -> Result<i64, String> {
        let nm = source::nanometres(value).ok_or_else(|| self.fail(section, key, format!("{key} = {value} is not a whole nm")))?;
        if nm.rem_euclid(self.grid) != 0 {
            return Err(self.fail(section, key, format!("{key} = {value} is off the {} um grid", self.grid as f64 / 1000.0)));
        }
        Ok(nm)
    }

    /// A value that the specification fixes.
    fn fixed(&self, section: &str, key: &str, value: f64, wanted: i64) -> Result<i64, String> {
        let nm = self.length(section, key, value)?;
        if nm != wanted {
            return Err(self.fail(section, key, format!("{key} = {value}, but the specification fixes it at {} um", um(wanted))));
        }
        Ok(nm)
    }

    fn band(&self, bands: &BTreeMap<String, BandRow>, name: &str) -> Result<Band, String> {
        let section = format!("bands.{name}");
        let row = bands.get(name).ok_or_else(|| format!("{}: no [bands.{name}]", self.path.display()))?;
        let band = Band {
            bottom: self.length(&section, "bottom", row.bottom)?,
            top: self.length(&section, "top", row.top)?,
            overhang: self.length(&section, "overhang", row.overhang)?,
        };
        if band.top <= band.bottom {
            return Err(self.fail(&section, "top", format!("{name} top is not above its bottom")));
        }
        Ok(band)
    }
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, String> {
        let text = source::read(path)?;
        Template::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Template, String> {
        let file: File = toml::from_str(text).map_err(|error| source::parse_error(path, text, error))?;
        let mut reader = Reader { path, text, grid: 1 };
        let grid = reader.length("", "grid", file.grid)?;
        if grid <= 0 {
            return Err(reader.fail("", "grid", "grid must be positive".into()));
        }
        reader.grid = grid;
        let reader = reader;

        // row and site
        let row_height = reader.fixed("", "row_height", file.row_height, ROW_HEIGHT)?;
        let site_width = reader.fixed("site", "width", file.site.width, SITE_WIDTH)?;
        let site_height = reader.length("site", "height", file.site.height)?;
        if site_height != row_height {
            return Err(reader.fail("site", "height", format!("site height {} um differs from the row height {} um", file.site.height, file.row_height)));
        }
        if file.boundary != "prBoundary" {
            return Err(reader.fail("", "boundary", format!("boundary layer '{}' is not prBoundary", file.boundary)));
        }

        // tracks
        let track = |name: &str, direction: &str| -> Result<(Tracks, &TrackRow), String> {
            let section = format!("tracks.{name}");
            let row = file.tracks.get(name).ok_or_else(|| format!("{}: no [tracks.{name}]", path.display()))?;
            if row.direction != direction {
                return Err(reader.fail(&section, "direction", format!("{name} tracks must be {direction}")));
            }
            let tracks = Tracks {
                pitch: reader.length(&section, "pitch", row.pitch)?,
                offset: reader.length(&section, "offset", row.offset)?,
            };
            Ok((tracks, row))
        };
        let (horizontal, met1) = track("met1", "horizontal")?;
        let (vertical, _) = track("met2", "vertical")?;
        reader.fixed("tracks.met1", "pitch", met1.pitch, MET1_PITCH)?;
        if 2 * horizontal.offset != horizontal.pitch {
            return Err(reader.fail("tracks.met1", "offset", "met1 tracks must start half a pitch above VGND, so that a mirrored row keeps them".into()));
        }
        let horizontal_count = met1.count.ok_or_else(|| reader.fail("tracks.met1", "count", "met1 tracks need a count".into()))?;
        if horizontal_count * horizontal.pitch != row_height {
            return Err(reader.fail("tracks.met1", "count", format!("{horizontal_count} tracks at the pitch do not fill the row")));
        }
        let signal_tracks = met1.signal.ok_or_else(|| reader.fail("tracks.met1", "signal", "met1 tracks need a signal range".into()))?;
        if signal_tracks[0] > signal_tracks[1] || signal_tracks[0] < 0 || signal_tracks[1] >= horizontal_count {
            return Err(reader.fail("tracks.met1", "signal", format!("signal tracks {signal_tracks:?} lie outside 0 to {}", horizontal_count - 1)));
        }
        if vertical.pitch != site_width {
            return Err(reader.fail("tracks.met2", "pitch", "met2 pitch must equal the site width".into()));
        }
        if 2 * vertical.offset != site_width {
            return Err(reader.fail("tracks.met2", "offset", "met2 tracks must lie on the site centres".into()));
        }

        // rails and pins
        if file.rails.layers != ["met1", "li1"] {
            return Err(reader.fail("rails", "layers", "rails must be met1 and li1".into()));
        }
        let rail_width = reader.length("rails", "width", file.rails.width)?;
        let ground = reader.length("rails", "ground", file.rails.ground)?;
        let power = reader.length("rails", "power", file.rails.power)?;
        if ground != 0 {
            return Err(reader.fail("rails", "ground", "VGND must lie on the bottom edge of the row".into()));
        }
        if power != row_height {
            return Err(reader.fail("rails", "power", "VPWR must lie on the top edge of the row".into()));
        }
        if file.pins.layer != "met1" {
            return Err(reader.fail("pins", "layer", "pins are on met1".into()));
        }
        if file.virtual_supply.layer != "met2" {
            return Err(reader.fail("virtual_supply", "layer", "the virtual supply is on met2".into()));
        }
        if file.pins.minimum_tracks < MINIMUM_PIN_TRACKS {
            return Err(reader.fail("pins", "minimum_tracks", format!("the specification has pins cover at least {MINIMUM_PIN_TRACKS} met1 tracks")));
        }

        // bands
        let nwell = reader.band(&file.bands, "nwell")?;
        let hvi = reader.band(&file.bands, "hvi")?;
        let hvntm = reader.band(&file.bands, "hvntm")?;
        let nsdm = reader.band(&file.bands, "nsdm")?;
        let psdm = reader.band(&file.bands, "psdm")?;
        for (name, band) in [("hvi", hvi), ("hvntm", hvntm)] {
            if band.overhang != nwell.overhang {
                return Err(reader.fail(&format!("bands.{name}"), "overhang", "nwell, hvi and hvntm must overhang the cell sides equally".into()));
            }
        }
        for (name, band) in [("nsdm", nsdm), ("psdm", psdm)] {
            if band.overhang != 0 {
                return Err(reader.fail(&format!("bands.{name}"), "overhang", "implant edges must lie on the cell sides".into()));
            }
        }
        if nsdm.top != nwell.bottom {
            return Err(reader.fail("bands.nsdm", "top", "nsdm must meet psdm at the nwell edge".into()));
        }
        if psdm.bottom != nwell.bottom {
            return Err(reader.fail("bands.psdm", "bottom", "psdm must meet nsdm at the nwell edge".into()));
        }
        for (name, edge, rail, key) in [("nsdm", nsdm.bottom, ground, "bottom"), ("hvi", hvi.bottom, ground, "bottom"), ("hvntm", hvntm.bottom, ground, "bottom"), ("psdm", psdm.top, power, "top")] {
            if edge != rail {
                return Err(reader.fail(&format!("bands.{name}"), key, format!("the {name} band must end on the rail")));
            }
        }

        // device bands
        let section = "devices";
        let nmos_bottom = reader.length(section, "nmos_bottom", file.devices.nmos_bottom)?;
        let nmos_top = reader.length(section, "nmos_top", file.devices.nmos_top)?;
        let pmos_bottom = reader.length(section, "pmos_bottom", file.devices.pmos_bottom)?;
        let pmos_top = reader.length(section, "pmos_top", file.devices.pmos_top)?;
        if 2 * (nmos_bottom - ground) < MIRRORED_NMOS_SPACING {
            return Err(reader.fail(
                section,
                "nmos_bottom",
                format!("NMOS must start {} um above VGND, so that the regrown hvntm of mirrored rows stays apart", um(MIRRORED_NMOS_SPACING / 2)),
            ));
        }
        if !(nmos_bottom < nmos_top && nmos_top < nwell.bottom) {
            return Err(reader.fail(section, "nmos_top", "NMOS band must lie between VGND and the nwell edge".into()));
        }
        if !(nwell.bottom < pmos_bottom && pmos_bottom < pmos_top && pmos_top < power) {
            return Err(reader.fail(section, "pmos_top", "PMOS band must lie between the nwell edge and VPWR".into()));
        }

        // tap
        let ptap_bottom = reader.length("tap", "ptap_bottom", file.tap.ptap_bottom)?;
        let ntap_island_bottom = reader.length("tap", "ntap_island_bottom", file.tap.ntap_island_bottom)?;
        let ntap_island_top = reader.length("tap", "ntap_island_top", file.tap.ntap_island_top)?;
        if ntap_island_bottom <= psdm.bottom || ntap_island_bottom >= psdm.top {
            return Err(reader.fail("tap", "ntap_island_bottom", "the n-tap island must lie in the psdm band".into()));
        }
        if ntap_island_top <= ntap_island_bottom || ntap_island_top >= psdm.top {
            return Err(reader.fail("tap", "ntap_island_top", "the n-tap island must lie in the psdm band".into()));
        }

        Ok(Template {
            path: path.to_path_buf(),
            text: text.to_string(),
            grid,
            row_height,
            site_name: file.site.name,
            site_width,
            site_symmetry: file.site.symmetry,
            horizontal,
            horizontal_count,
            signal_tracks,
            vertical,
            rail_width,
            ground,
            power,
            pin_minimum_tracks: file.pins.minimum_tracks,
            nwell,
            hvi,
            hvntm,
            nsdm,
            psdm,
            nmos_bottom,
            nmos_top,
            pmos_bottom,
            pmos_top,
            ptap_bottom,
            ntap_island_bottom,
            ntap_island_top,
        })
    }

    /// File and line of a key, for messages.
    pub fn at(&self, section: &str, key: &str) -> String {
        located(&self.path, &self.text, section, key)
    }

    /// The vertical budget of a logic cell and of the tap cell against the relaxed rules.
    pub fn check_budget(&self, rules: &Rules) -> Result<(), String> {
        let checks = [
            ("devices", "nmos_top", self.hvntm.top - self.nmos_top, "hvntm.3", "hvntm enclosure of the NMOS band"),
            ("devices", "nmos_top", self.nwell.bottom - self.nmos_top, "difftap.9", "NMOS band to nwell"),
            ("devices", "pmos_bottom", self.pmos_bottom - self.nwell.bottom, "difftap.17", "nwell enclosure of the PMOS band"),
        ];
        for (section, key, value, name, what) in checks {
            let rule = rules.drawing_rule(name)?;
            if value < rule.relaxed {
                return Err(format!(
                    "{}: {what} is {} um, under the relaxed {name} of {} um ({})",
                    self.at(section, key),
                    um(value),
                    um(rule.relaxed),
                    rules.at(rule)
                ));
            }
        }

        // tap cell: the hvntm strip under the p-tap, a p-tap one cut high below the PMOS of its neighbours, and
        // the n-tap island inside the nwell and below a psdm strip along VPWR
        let value = |name: &str| rules.drawing_rule(name).map(|rule| rule.relaxed);
        let strip = self.ptap_bottom - self.ground - value("hvntm.3")?;
        let ptap_top = self.ptap_bottom + value("licon.1")? + 2 * value("licon.5a")?;
        let tap_checks = [
            ("ptap_bottom", strip, "hvntm.1", "hvntm strip under the p-tap"),
            ("ptap_bottom", self.pmos_bottom - ptap_top, "difftap.20", "p-tap one cut high to the PMOS band"),
            ("ntap_island_bottom", self.ntap_island_bottom + value("nsd.5b")? - self.nwell.bottom, "difftap.19", "nwell enclosure of the n-tap"),
            ("ntap_island_top", self.power - self.ntap_island_top, "psdm.2", "psdm strip above the n-tap island"),
        ];
        for (key, measured, name, what) in tap_checks {
            let rule = rules.drawing_rule(name)?;
            if measured < rule.relaxed {
                return Err(format!(
                    "{}: {what} is {} um, under the relaxed {name} of {} um ({})",
                    self.at("tap", key),
                    um(measured),
                    um(rule.relaxed),
                    rules.at(rule)
                ));
            }
        }

        // poly end cap and half the poly spacing to the gates of the mirrored row
        let endcap = rules.drawing_rule("poly.8")?;
        let spacing = rules.drawing_rule("poly.2")?;
        let wanted = endcap.relaxed + snap_up((spacing.relaxed + 1) / 2, self.grid);
        if self.power - self.pmos_top < wanted {
            return Err(format!(
                "{}: PMOS band to VPWR is {} um, under the poly end cap and half the poly spacing, {} um ({} and half of {})",
                self.at("devices", "pmos_top"),
                um(self.power - self.pmos_top),
                um(wanted),
                rules.at(endcap),
                rules.at(spacing)
            ));
        }
        Ok(())
    }

    pub fn track_y(&self, index: i64) -> i64 {
        self.horizontal.position(index)
    }

    pub fn track_x(&self, index: i64) -> i64 {
        self.vertical.position(index)
    }
}
