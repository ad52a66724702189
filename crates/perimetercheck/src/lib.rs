pub mod abstracts;
pub mod checks;
pub mod derived;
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

pub const CHECKS: [&str; 5] = ["grid", "lef", "abutment", "contacts", "minimum_edges"];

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

/// `work` on every item, one worker thread for each core that the process may use, with the results in the
/// order of the items.
pub fn parallel<T: Sync, R: Send>(items: &[T], work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let workers = std::thread::available_parallelism().map_or(1, |count| count.get()).min(items.len().max(1));
    let next = std::sync::atomic::AtomicUsize::new(0);
    let mut results: Vec<(usize, R)> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                        let Some(item) = items.get(index) else { break };
                        done.push((index, work(item)));
                    }
                    done
                })
            })
            .collect();
        handles.into_iter().flat_map(|handle| handle.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic))).collect()
    });
    results.sort_by_key(|(index, _)| *index);
    results.into_iter().map(|(_, result)| result).collect()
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
    // the checks side by side, their results in the order asked
    let results = parallel(checks, |check| -> Result<(Vec<Finding>, Option<String>), String> {
        match check.as_str() {
            "grid" => Ok((checks::grid::run(&library)?, None)),
            "lef" => Ok((checks::lef::run(&library)?, None)),
            "abutment" => checks::abutment::run(&library).map(|(found, note)| (found, Some(note))),
            "contacts" => checks::contacts::run(&library).map(|(found, note)| (found, Some(note))),
            "minimum_edges" => checks::minimum_edges::run(&library).map(|(found, note)| (found, Some(note))),
            _ => unreachable!(),
        }
    });
    for result in results {
        let (found, note) = result?;
        findings.extend(found);
        notes.extend(note);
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
