pub mod abstracts;
pub mod checks;
pub mod description;
pub mod layout;
pub mod polygon;
pub mod report;

use abstracts::{Abstracts, Macro};
use description::Description;
use layout::CellLayout;
use report::{Audit, Finding};
use std::collections::BTreeMap;
use std::path::Path;

pub const CHECKS: [&str; 3] = ["grid", "lef", "abutment"];

/// A library as read: its description, the macros of its LEF files and the flattened GDS structures of the same
/// names.
pub struct Library {
    pub description: Description,
    pub abstracts: Abstracts,
    pub layouts: BTreeMap<String, CellLayout>,
    /// LEF macros with no GDS structure of the same name
    pub unlaid: Vec<String>,
}

impl Library {
    pub fn load(description: &Path, root: &Path, scratch: &Path) -> Result<Library, String> {
        let description = Description::load(description, root)?;
        let abstracts = abstracts::read(&description.lef, scratch)?;
        let layouts = layout::read(&description.gds, &|name| abstracts.macros.contains_key(name))?;
        let unlaid = abstracts.macros.keys().filter(|name| !layouts.contains_key(*name)).cloned().collect();
        Ok(Library { description, abstracts, layouts, unlaid })
    }

    /// Macros that have a layout, in name order.
    pub fn cells(&self) -> impl Iterator<Item = (&Macro, &CellLayout)> {
        self.abstracts.macros.values().filter_map(|lef| self.layouts.get(&lef.name).map(|layout| (lef, layout)))
    }

    pub fn finding(&self, cell: &str, check: &str, layer: &str, at: polygon::Box, message: String) -> Finding {
        Finding::new(&self.description.name, cell, check, layer, at, message)
    }
}

/// Runs `checks` on the library that `description` names.
pub fn audit(description: &Path, root: &Path, scratch: &Path, checks: &[String]) -> Result<Audit, String> {
    for check in checks {
        if !CHECKS.contains(&check.as_str()) {
            return Err(format!("no check {check}; the checks are {}", CHECKS.join(", ")));
        }
    }
    let library = Library::load(description, root, scratch)?;
    let mut findings = Vec::new();
    let mut notes = Vec::new();
    if !library.unlaid.is_empty() {
        let count = library.unlaid.len();
        if checks.iter().any(|check| check == "lef") {
            notes.push(format!("{count} LEF macros have no GDS structure, and each is a finding of lef"));
        } else {
            notes.push(format!("{count} LEF macros have no GDS structure and were not checked, because lef did not run: {}", library.unlaid.join(" ")));
        }
    }
    for check in checks {
        match check.as_str() {
            "grid" => findings.extend(checks::grid::run(&library)?),
            "lef" => findings.extend(checks::lef::run(&library)?),
            "abutment" => {
                let (found, note) = checks::abutment::run(&library)?;
                findings.extend(found);
                notes.push(note);
            }
            _ => unreachable!(),
        }
    }
    Ok(Audit {
        library: library.description.name.clone(),
        description: description.display().to_string(),
        cells: library.cells().count(),
        checks: checks.to_vec(),
        stripped: library.abstracts.stripped.clone(),
        findings,
        notes,
    })
}
