use super::abutment;
use crate::derived::{Expression, Known};
use crate::description::{Abutment, Context};
use crate::layout::CellLayout;
use crate::polygon::{self, Box, Kind, Measure, Reach, Shape};
use crate::report::{um, Finding};
use crate::{parallel, Library};
use geometry::rules::{Deck, Kind as RuleKind, Rule, Sides};
use std::collections::BTreeMap;

// a rule with a relaxed value above its minimum
struct Judged<'a> {
    rule: &'a Rule,
    on: Vec<Expression>,
    edges_on: Option<Expression>,
    butting: Option<Expression>,
    // another row has the same name
    shared: bool,
}

impl Judged<'_> {
    fn title(&self) -> String {
        if self.shared {
            let deck = match self.rule.deck {
                Deck::Magic => "Magic",
                Deck::Klayout => "KLayout",
            };
            format!("{} ({deck})", self.rule.name)
        } else {
            self.rule.name.clone()
        }
    }

    fn layers(&self) -> String {
        self.on.iter().map(|expression| expression.text.as_str()).collect::<Vec<_>>().join(" to ")
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Class {
    Below,
    At,
    Relaxed,
}

impl Class {
    fn of(value: i64, rule: &Rule) -> Class {
        if value < rule.minimum {
            Class::Below
        } else if value == rule.minimum {
            Class::At
        } else {
            Class::Relaxed
        }
    }

    fn words(self) -> &'static str {
        match self {
            Class::Below => "below the kit minimum",
            Class::At => "at the kit minimum",
            Class::Relaxed => "below the relaxed value",
        }
    }
}

struct Pair {
    rule: usize,
    kind: Kind,
    value: i64,
    at: Box,
    // the partner cells of a pair across abutment
    context: Option<String>,
}

fn judged(library: &Library) -> Result<Vec<Judged<'_>>, String> {
    let rules = &library.description.rules;
    let mut found = Vec::new();
    for rule in &rules.rows {
        let measured = matches!(rule.kind, RuleKind::Width | RuleKind::Spacing | RuleKind::Enclosure | RuleKind::Extension);
        if !measured || rule.relaxed <= rule.minimum {
            continue;
        }
        let fail = |message: String| format!("{}: rule {}: {message}", rules.at(rule), rule.name);
        let parse = |text: &str| Expression::parse(text).map_err(fail);
        let on = rule.on.iter().map(|text| parse(text)).collect::<Result<Vec<_>, _>>()?;
        let edges_on = rule.edges_on.as_deref().map(parse).transpose()?;
        let butting = rule.butting.as_deref().map(parse).transpose()?;
        let shared = rules.rows.iter().filter(|other| other.name == rule.name).count() > 1;
        found.push(Judged { rule, on, edges_on, butting, shared });
    }
    Ok(found)
}

fn lone(layout: &CellLayout, rules: &[Judged], limit: &dyn Fn(&Rule) -> i64) -> Result<Vec<Pair>, String> {
    let mut pairs = Vec::new();
    let mut known = Known::new();
    for (index, judged) in rules.iter().enumerate() {
        let rule = judged.rule;
        let limit = limit(rule);
        let shapes: Vec<Vec<Shape>> = judged.on.iter().map(|expression| expression.shapes(layout, &mut known)).collect();
        if shapes.iter().any(Vec::is_empty) {
            continue;
        }
        let none = |_: polygon::Point, _: polygon::Point| false;
        let measures: Vec<Measure> = match (rule.kind, shapes.len()) {
            (RuleKind::Width, _) => {
                let outline = judged.edges_on.as_ref().map(|expression| expression.shapes(layout, &mut known));
                polygon::measure(&shapes[0], limit, 0, &none)?
                    .into_iter()
                    .filter(|measure| measure.kind == Kind::Width)
                    .filter(|measure| outline.as_ref().is_none_or(|outline| on_outline(outline, measure.first) && on_outline(outline, measure.second)))
                    .collect()
            }
            (RuleKind::Spacing, 1) => polygon::measure(&shapes[0], 0, limit, &none)?.into_iter().filter(|measure| measure.kind == Kind::Spacing).collect(),
            (RuleKind::Spacing, _) => polygon::separation(&shapes[0], &shapes[1], limit)?,
            (RuleKind::Enclosure | RuleKind::Extension, _) => {
                let reach = match (rule.kind, rule.sides) {
                    (RuleKind::Extension, _) => Reach::Extension,
                    (_, Sides::Opposite) => Reach::Opposite,
                    (_, Sides::Adjacent) => Reach::Adjacent,
                    _ => Reach::Enclosure,
                };
                let butting = judged.butting.as_ref().map(|expression| expression.shapes(layout, &mut known)).unwrap_or_default();
                polygon::enclosures(&shapes[0], &shapes[1], &butting, limit, reach)?
            }
            _ => Vec::new(),
        };
        pairs.extend(measures.into_iter().map(|measure| Pair { rule: index, kind: measure.kind, value: measure.value, at: measure.bounds(), context: None }));
    }
    Ok(pairs)
}

// judged at the middle of the edge
fn on_outline(shapes: &[Shape], (start, end): (polygon::Point, polygon::Point)) -> bool {
    let middle = ((start.0 + end.0) / 2, (start.1 + end.1) / 2);
    shapes.iter().any(|shape| shape.on_edge(middle))
}

// bands across abutment at their kit minimums
fn merged(library: &Library, rules: &[Judged]) -> Result<Vec<(String, Pair)>, String> {
    let description = &library.description;
    let index = |name: &str, layer: &str| {
        rules.iter().position(|judged| judged.rule.name == name && judged.rule.layers.len() == 1 && judged.rule.layers[0].name() == layer)
    };
    let mut bands = Vec::new();
    let mut used = Vec::new();
    for row in description.abutment.iter().filter(|row| row.bands) {
        let (Some(width), Some(spacing)) = (index(&row.width_rule, &row.layer), index(&row.spacing_rule, &row.layer)) else {
            return Err(format!("{}: band {} names a rule without a relaxed value above its minimum", description.path.display(), row.layer));
        };
        bands.push(Abutment { width: rules[width].rule.minimum + 1, spacing: rules[spacing].rule.minimum + 1, jogs: false, ..row.clone() });
        used.push((width, spacing));
    }
    let (findings, _, _, _) = abutment::measured(library, &bands)?;
    let mut pairs = Vec::new();
    for finding in findings {
        let band = bands.iter().position(|band| band.layer == finding.layer).ok_or_else(|| format!("abutment gave a finding on {}, which is no band", finding.layer))?;
        let (width, spacing) = used[band];
        let rule = if finding.rule.as_deref() == Some(bands[band].width_rule.as_str()) { width } else { spacing };
        let value = (finding.measured.unwrap_or(0.0) * 1000.0).round() as i64;
        let [left, bottom, right, top] = finding.location.map(|value| (value * 1000.0).round() as i64);
        let partner = finding.message.split_once(": ").map(|(_, rest)| rest.to_string()).unwrap_or_default();
        let kind = if rule == width { Kind::Width } else { Kind::Spacing };
        pairs.push((finding.cell, Pair { rule, kind, value, at: Box::new(left, bottom, right, top), context: Some(partner) }));
    }
    Ok(pairs)
}

pub fn run(library: &Library) -> Result<(Vec<Finding>, String), String> {
    let rules = judged(library)?;
    let located = library.description.context == Context::Located;
    let pairs = pairs(library, &rules, located)?;
    let findings = if located { located_findings(library, &rules, &pairs) } else { summarised_rows(library, &rules, &pairs) };
    Ok((findings, note(&rules, &pairs, located)))
}

fn pairs(library: &Library, rules: &[Judged], located: bool) -> Result<Vec<(String, Pair)>, String> {
    // a located library is measured to the relaxed value, a summarised one to the minimum
    let limit = |rule: &Rule| if located { rule.relaxed } else { rule.minimum + 1 };
    let cells: Vec<(&str, &CellLayout)> = library.cells().map(|(lef, layout)| (lef.name.as_str(), layout)).collect();
    let mut pairs: Vec<(String, Pair)> = Vec::new();
    for (cell, result) in cells.iter().zip(parallel(&cells, |(_, layout)| lone(layout, rules, &limit))) {
        pairs.extend(result?.into_iter().map(|pair| (cell.0.to_string(), pair)));
    }
    pairs.extend(merged(library, rules)?);
    Ok(pairs)
}

fn located_findings(library: &Library, rules: &[Judged], pairs: &[(String, Pair)]) -> Vec<Finding> {
    let mut findings = Vec::new();
    for (cell, pair) in pairs {
        let judged = &rules[pair.rule];
        let class = Class::of(pair.value, judged.rule);
        let mut message = format!(
            "{} {} of {} um {} ({} um, relaxed {} um) on {}",
            judged.title(),
            pair.kind.name(),
            um(pair.value),
            class.words(),
            um(judged.rule.minimum),
            um(judged.rule.relaxed),
            judged.layers()
        );
        if let Some(context) = &pair.context {
            message = format!("merged {message}: {context}");
        }
        findings.push(finding(library, cell, judged, pair.at, message).values(pair.value, judged.rule.relaxed));
    }
    findings
}

// one row for each cell, rule and class, and apart for pairs across abutment
fn summarised_rows(library: &Library, rules: &[Judged], pairs: &[(String, Pair)]) -> Vec<Finding> {
    let mut rows: BTreeMap<(String, usize, Class, bool), (usize, i64, Box)> = BTreeMap::new();
    for (cell, pair) in pairs {
        let class = Class::of(pair.value, rules[pair.rule].rule);
        let row = rows.entry((cell.clone(), pair.rule, class, pair.context.is_some())).or_insert((0, pair.value, pair.at));
        row.0 += 1;
        if (pair.value, pair.at) < (row.1, row.2) {
            (row.1, row.2) = (pair.value, pair.at);
        }
    }
    let mut findings = Vec::new();
    for ((cell, rule, class, across), (count, value, at)) in rows {
        let judged = &rules[rule];
        let message = format!(
            "{}{} {} ({} um, relaxed {} um) on {}: {count} pairs, the least {} um",
            if across { "merged " } else { "" },
            judged.title(),
            class.words(),
            um(judged.rule.minimum),
            um(judged.rule.relaxed),
            judged.layers(),
            um(value)
        );
        let mut row = finding(library, &cell, judged, at, message).values(value, judged.rule.relaxed);
        row.count = Some(count);
        findings.push(row);
    }
    findings
}

fn note(rules: &[Judged], pairs: &[(String, Pair)], located: bool) -> String {
    let mut counts: BTreeMap<Class, usize> = BTreeMap::new();
    for (_, pair) in pairs {
        *counts.entry(Class::of(pair.value, rules[pair.rule].rule)).or_default() += 1;
    }
    let count = |class: Class| counts.get(&class).copied().unwrap_or(0);
    let mut note = format!(
        "minimum_edges over {} rules whose relaxed value is above the kit minimum: {} pairs below the kit minimum and {} at it",
        rules.len(),
        count(Class::Below),
        count(Class::At)
    );
    if located {
        note.push_str(&format!(", {} between it and the relaxed value", count(Class::Relaxed)));
    } else {
        note.push_str("; one row for each cell, rule and class, and apart for the pairs that only abutting cells make");
    }
    note.push_str("; bands also measured across abutment at their minimums");
    note
}

fn finding(library: &Library, cell: &str, judged: &Judged, at: Box, message: String) -> Finding {
    let mut finding = library.finding(cell, "minimum_edges", judged.rule.layers[0].name(), at, message).rule(&judged.rule.name);
    finding.minimum = Some(um(judged.rule.minimum));
    finding
}
