use crate::abstracts::Stripped;
use crate::polygon::Box;
use serde::Serialize;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

#[derive(Clone, Debug, Serialize, PartialEq)]
pub struct Finding {
    pub library: String,
    pub cell: String,
    pub check: String,
    pub layer: String,
    // um, unlike the nm of the readers and checks
    pub location: [f64; 4],
    pub measured: Option<f64>,
    pub limit: Option<f64>,
    pub rule: Option<String>,
    pub minimum: Option<f64>,
    /// Pairs of edges that a summarised row stands for.
    pub count: Option<usize>,
    pub message: String,
}

/// KLayout reads a dot in a category name as a sub-category, so layer names lose theirs.
fn category(finding: &Finding) -> String {
    format!("{}_{}", finding.check, finding.layer.replace('.', "_"))
}

pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

impl Finding {
    pub fn new(library: &str, cell: &str, check: &str, layer: &str, at: Box, message: String) -> Finding {
        Finding {
            library: library.into(),
            cell: cell.into(),
            check: check.into(),
            layer: layer.into(),
            location: [um(at.left), um(at.bottom), um(at.right), um(at.top)],
            measured: None,
            limit: None,
            rule: None,
            minimum: None,
            count: None,
            message,
        }
    }

    pub fn rule(mut self, name: &str) -> Finding {
        self.rule = Some(name.into());
        self
    }

    pub fn values(mut self, measured: i64, limit: i64) -> Finding {
        self.measured = Some(um(measured));
        self.limit = Some(um(limit));
        self
    }
}

#[derive(Serialize)]
struct Document<'a> {
    library: &'a str,
    description: String,
    cells: usize,
    checks: &'a [String],
    stripped: Vec<String>,
    findings: &'a [Finding],
}

pub struct Audit {
    pub library: String,
    pub description: String,
    pub cells: usize,
    pub checks: Vec<String>,
    pub stripped: Vec<Stripped>,
    pub findings: Vec<Finding>,
    pub notes: Vec<String>,
}

impl Audit {
    pub fn json(&self) -> String {
        let stripped = self.stripped.iter().map(|entry| format!("{}:{}: {}", entry.file.display(), entry.line, entry.statement)).collect();
        let document = Document { library: &self.library, description: self.description.clone(), cells: self.cells, checks: &self.checks, stripped, findings: &self.findings };
        serde_json::to_string_pretty(&document).unwrap_or_default() + "\n"
    }

    pub fn summary(&self) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "library {} from {}", self.library, self.description);
        let _ = writeln!(text, "cells {}", self.cells);
        let _ = writeln!(text, "LEF statements stripped {}", self.stripped.len());

        // stripped statements by keyword
        let mut kinds: BTreeMap<&str, usize> = BTreeMap::new();
        for entry in &self.stripped {
            *kinds.entry(entry.statement.split_whitespace().next().unwrap_or("")).or_default() += 1;
        }
        for (kind, count) in &kinds {
            let _ = writeln!(text, "  {kind} {count}");
        }

        // findings and cells of each check
        let mut rows = vec![("check".to_string(), "findings".to_string(), "cells".to_string())];
        for check in &self.checks {
            let found: Vec<&Finding> = self.findings.iter().filter(|finding| &finding.check == check).collect();
            let mut cells: Vec<&str> = found.iter().map(|finding| finding.cell.as_str()).collect();
            cells.sort();
            cells.dedup();
            rows.push((check.clone(), found.len().to_string(), cells.len().to_string()));
        }
        let name = rows.iter().map(|row| row.0.len()).max().unwrap_or(0);
        let findings = rows.iter().map(|row| row.1.len()).max().unwrap_or(0);
        let cells = rows.iter().map(|row| row.2.len()).max().unwrap_or(0);
        for (check, found, holding) in &rows {
            let _ = writeln!(text, "{check:<name$} {found:>findings$} {holding:>cells$}");
        }

        for note in &self.notes {
            let _ = writeln!(text, "note: {note}");
        }
        let _ = writeln!(text, "{}", if self.findings.is_empty() { "CLEAN" } else { "FINDINGS" });
        text
    }

    pub fn lyrdb(&self) -> String {
        let escape = |text: &str| text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;");
        let mut categories: Vec<String> = self.findings.iter().map(|finding| category(finding)).collect();
        categories.sort();
        categories.dedup();
        let mut cells: Vec<&str> = self.findings.iter().map(|finding| finding.cell.as_str()).collect();
        cells.sort();
        cells.dedup();

        // header, categories and cells
        let mut text = String::from("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n");
        let _ = writeln!(text, " <description>perimetercheck audit of {}</description>", escape(&self.library));
        let _ = writeln!(text, " <original-file>{}</original-file>", escape(&self.description));
        text.push_str(" <generator>perimetercheck</generator>\n <top-cell/>\n <tags/>\n <categories>\n");
        for category in &categories {
            let _ = writeln!(text, "  <category>\n   <name>{}</name>\n   <description>{}</description>\n   <categories/>\n  </category>", escape(category), escape(category));
        }
        text.push_str(" </categories>\n <cells>\n");
        for cell in &cells {
            let _ = writeln!(text, "  <cell>\n   <name>{}</name>\n   <variant/>\n   <references/>\n  </cell>", escape(cell));
        }
        text.push_str(" </cells>\n <items>\n");

        // one item a finding
        for finding in &self.findings {
            let [left, bottom, right, top] = finding.location;
            let mut values = format!("    <value>box: ({left},{bottom};{right},{top})</value>\n");
            let mut message = finding.message.clone();
            if let (Some(measured), Some(limit)) = (finding.measured, finding.limit) {
                message = format!("{message} (measured {measured} um, limit {limit} um)");
            }
            let _ = writeln!(values, "    <value>text: '{}'</value>", escape(&message.replace('\'', "")));
            let _ = writeln!(
                text,
                "  <item>\n   <tags/>\n   <category>'{}'</category>\n   <cell>{}</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n{}   </values>\n  </item>",
                escape(&category(finding)),
                escape(&finding.cell),
                values
            );
        }
        text.push_str(" </items>\n</report-database>\n");
        text
    }

    pub fn write(&self, directory: &Path) -> Result<(), String> {
        std::fs::create_dir_all(directory).map_err(|error| format!("{}: {error}", directory.display()))?;
        for (name, content) in [(format!("{}.json", self.library), self.json()), (format!("{}.lyrdb", self.library), self.lyrdb()), (format!("{}.txt", self.library), self.summary())] {
            let path = directory.join(name);
            std::fs::write(&path, content).map_err(|error| format!("{}: {error}", path.display()))?;
        }
        Ok(())
    }
}
