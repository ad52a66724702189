#![allow(dead_code)]

use geometry::cell::Class;
use geometry::{gds, generators, lef, Cell, Direction, Layer, Rect, Technology, Use};
use perimetercheck::report::{Audit, Finding};
use std::path::{Path, PathBuf};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn cases() -> PathBuf {
    root().join("tests/cases/perimetercheck")
}

pub fn technology() -> Technology {
    Technology::load(&root().join("tech")).expect("the project's technology loads")
}

/// Every cell of the library as the generators draw them.
pub fn aon33() -> Vec<Cell> {
    generators::library(&technology()).expect("the generators run")
}

pub fn cell(name: &str) -> Cell {
    aon33().into_iter().find(|cell| cell.name == name).expect("the cell exists")
}

/// A copy of `cell` under `name` with every shape of `layer` replaced by `rects`, in nm.
pub fn redrawn(cell: &Cell, name: &str, layer: Layer, rects: &[(i64, i64, i64, i64)]) -> Cell {
    let mut copy = cell.clone();
    copy.name = name.to_string();
    copy.shapes.retain(|(shape_layer, _)| *shape_layer != layer);
    for &(left, bottom, right, top) in rects {
        copy.add(layer, Rect::new(left, bottom, right, top));
    }
    copy
}

/// psdm of the second cell held back from its left edge below y = 3.0 um, so that abutting any cell on its left
/// leaves a notch `gap` wide under a psdm band.
pub fn notch(gap: i64) -> Vec<Cell> {
    let inverter = cell("aon33__inv_1");
    let notched = redrawn(&inverter, "aon33__notch", Layer::Psdm, &[(0, 3000, 1920, 4070), (gap, 1850, 1920, 3000)]);
    vec![inverter, notched]
}

/// nsdm of the second cell overlapping the first's by `neck` at the shared edge only.
pub fn neck(neck: i64) -> Vec<Cell> {
    let inverter = cell("aon33__inv_1");
    let raised = redrawn(&inverter, "aon33__neck", Layer::Nsdm, &[(0, 1850 - neck, 1920, 2900)]);
    vec![inverter, raised]
}

/// A cell of `sites` sites with wells, implants and rails but no hvntm.
pub fn spacer(sites: i64) -> Cell {
    let width = sites * 480;
    let mut spacer = Cell::new(&format!("aon33__spacer_{sites}"), width, 4070, Class::Spacer);
    spacer.add(Layer::Nwell, Rect::new(-265, 1850, width + 265, 4320));
    spacer.add(Layer::Hvi, Rect::new(-265, 0, width + 265, 4320));
    spacer.add(Layer::Nsdm, Rect::new(0, 0, width, 1850));
    spacer.add(Layer::Psdm, Rect::new(0, 1850, width, 4070));
    spacer.add(Layer::PrBoundary, Rect::new(0, 0, width, 4070));
    for (name, use_, centre) in [("VGND", Use::Ground, 0), ("VPWR", Use::Power, 4070)] {
        spacer.add(Layer::Li1, Rect::new(0, centre - 240, width, centre + 240));
        spacer.add_pin(name, Direction::Inout, use_, Layer::Met1, Rect::new(0, centre - 240, width, centre + 240));
    }
    spacer.body_labels = cell("aon33__inv_1").body_labels;
    for body in &mut spacer.body_labels {
        body.shape.right = width;
    }
    spacer
}

/// A planted library: the cells in one GDS and one LEF file, and a copy of the aon33 description that names them.
pub struct Case {
    pub directory: tempfile::TempDir,
}

impl Case {
    pub fn new(cells: &[Cell]) -> Case {
        let directory = tempfile::tempdir().expect("a temporary folder");
        let technology = technology();
        gds::write(&directory.path().join("cells.gds"), cells).expect("the GDS is written");
        lef::write(&directory.path().join("cells.lef"), &lef::library(cells, &technology.template)).expect("the LEF is written");
        let case = Case { directory };
        let description = std::fs::read_to_string(root().join("tech/libraries/aon33.toml")).expect("the aon33 description");
        let description = description
            .lines()
            .map(|line| {
                if line.starts_with("gds = ") {
                    format!("gds = [\"{}\"]", case.path("cells.gds").display())
                } else if line.starts_with("lef = ") {
                    format!("lef = [\"{}\"]", case.path("cells.lef").display())
                } else {
                    line.to_string()
                }
            })
            .collect::<Vec<_>>()
            .join("\n");
        std::fs::write(case.path("library.toml"), description + "\n").expect("the description is written");
        case
    }

    pub fn path(&self, name: &str) -> PathBuf {
        self.directory.path().join(name)
    }

    /// Replaces the one occurrence of `from` in the file `name`.
    pub fn edit(&self, name: &str, from: &str, to: &str) {
        let text = std::fs::read_to_string(self.path(name)).expect("the file exists");
        assert_eq!(text.matches(from).count(), 1, "{from} occurs once in {name}");
        std::fs::write(self.path(name), text.replace(from, to)).expect("the file is written");
    }

    /// Points the description at a copy of the project's rules table passed through `edit`.
    pub fn rules(&self, edit: impl Fn(&str) -> String) {
        let rules = std::fs::read_to_string(root().join("tech/rules.toml")).expect("the rules table");
        let edited = edit(&rules);
        assert_ne!(edited, rules, "the edit changes the rules table");
        std::fs::write(self.path("rules.toml"), edited).expect("the rules table is written");
        self.edit("library.toml", "rules = \"tech/rules.toml\"", &format!("rules = \"{}\"", self.path("rules.toml").display()));
    }

    pub fn audit(&self, checks: &[&str]) -> Result<Audit, String> {
        audit(&self.path("library.toml"), self.directory.path(), checks)
    }
}

pub fn audit(description: &Path, scratch: &Path, checks: &[&str]) -> Result<Audit, String> {
    let checks: Vec<String> = checks.iter().map(|check| check.to_string()).collect();
    perimetercheck::audit(description, &root(), &scratch.join("scratch"), &checks)
}

pub fn messages(findings: &[Finding]) -> String {
    findings.iter().map(|finding| format!("{} {} {}: {}", finding.check, finding.cell, finding.layer, finding.message)).collect::<Vec<_>>().join("\n")
}

/// A case that perimetercheck is known to get wrong. It passes while the miss stands and fails once the kit
/// catches it, so that the list in doc/qa_kit.rst stays true.
pub fn listed_miss(name: &str, caught: bool) {
    assert!(!caught, "listed miss {name} is caught now: take it off the list in doc/qa_kit.rst");
    println!("listed miss: {name}");
}
