use crate::polygon::{filled, Box, Point};
use lef21::{LefGeometry, LefLayerGeometries, LefLibrary, LefPinUse, LefShape};
use rust_decimal::Decimal;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Stripped {
    pub file: PathBuf,
    pub line: usize,
    pub statement: String,
}

#[derive(Clone, Debug)]
pub struct LayerShape {
    pub layer: String,
    pub polygon: Vec<Point>,
}

impl LayerShape {
    pub fn bounds(&self) -> Box {
        Box::of(&self.polygon)
    }
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub supply: bool,
    pub shapes: Vec<LayerShape>,
}

#[derive(Clone, Debug)]
pub struct Macro {
    pub name: String,
    pub file: PathBuf,
    pub size: Option<(i64, i64)>,
    pub origin: Point,
    pub site: Option<String>,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<LayerShape>,
    /// values that are not whole nanometres, which the shapes hold rounded
    pub fractions: Vec<String>,
}

#[derive(Debug, Default)]
pub struct Abstracts {
    pub macros: BTreeMap<String, Macro>,
    pub stripped: Vec<Stripped>,
}

const BLOCKS: [&str; 7] = ["PROPERTYDEFINITIONS", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "SPACING", "BEGINEXT"];
const STATEMENTS: [&str; 4] = ["MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE", "MAXVIASTACK"];

enum Until {
    Semicolon,
    End(String),
    EndExtension,
}

/// Technology statements, PROPERTYDEFINITIONS and a macro's PROPERTY lines are blanked rather than removed, so
/// that lef21's line numbers still match the file.
pub fn strip(file: &Path, text: &str) -> (String, Vec<Stripped>) {
    let mut kept = Vec::new();
    let mut stripped = Vec::new();
    let mut macro_name: Option<String> = None;
    let mut until: Option<Until> = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().copied().unwrap_or("");
        if let Some(closing) = &until {
            let done = match closing {
                Until::Semicolon => line.trim_end().ends_with(';'),
                Until::End(name) => first == "END" && words.get(1) == Some(&name.as_str()),
                Until::EndExtension => first == "ENDEXT",
            };
            if done {
                until = None;
            }
            kept.push(String::new());
            continue;
        }

        let opened = match &macro_name {
            None if BLOCKS.contains(&first) => Some(match first {
                "PROPERTYDEFINITIONS" | "SPACING" => Until::End(first.to_string()),
                "BEGINEXT" => Until::EndExtension,
                _ => Until::End(words.get(1).copied().unwrap_or("").to_string()),
            }),
            None if STATEMENTS.contains(&first) => Some(Until::Semicolon),
            Some(_) if first == "PROPERTY" => Some(Until::Semicolon),
            None if first == "MACRO" && words.len() >= 2 => {
                macro_name = Some(words[1].to_string());
                None
            }
            Some(name) if first == "END" && words.get(1) == Some(&name.as_str()) => {
                macro_name = None;
                None
            }
            _ => None,
        };
        match opened {
            Some(closing) => {
                stripped.push(Stripped { file: file.to_path_buf(), line: index + 1, statement: words.iter().take(3).cloned().collect::<Vec<_>>().join(" ") });
                let single = matches!(closing, Until::Semicolon) && line.trim_end().ends_with(';');
                until = if single { None } else { Some(closing) };
                kept.push(String::new());
            }
            None => kept.push(line.to_string()),
        }
    }
    (kept.join("\n") + "\n", stripped)
}

fn nm(value: &Decimal, fractions: &mut Vec<String>) -> i64 {
    let scaled = value * Decimal::from(1000);
    if scaled.fract() != Decimal::ZERO {
        fractions.push(value.to_string());
    }
    scaled.round().try_into().unwrap_or(i64::MAX)
}

fn shapes(groups: &[LefLayerGeometries], fractions: &mut Vec<String>, fail: &dyn Fn(String) -> String) -> Result<Vec<LayerShape>, String> {
    let mut found = Vec::new();
    for group in groups {
        if !group.vias.is_empty() {
            return Err(fail(format!("a VIA on {}, which the reader does not judge", group.layer_name)));
        }
        for geometry in &group.geometries {
            let shape = match geometry {
                LefGeometry::Shape(shape) => shape,
                LefGeometry::Iterate { .. } => return Err(fail(format!("an iterated shape on {}", group.layer_name))),
            };
            let polygon = match shape {
                LefShape::Rect(low, high) => {
                    let (x0, y0, x1, y1) = (nm(&low.x, fractions), nm(&low.y, fractions), nm(&high.x, fractions), nm(&high.y, fractions));
                    Box::new(x0, y0, x1, y1).contour()
                }
                LefShape::Polygon(points) => filled(points.iter().map(|point| (nm(&point.x, fractions), nm(&point.y, fractions))).collect()),
                LefShape::Path(_) => return Err(fail(format!("a PATH on {}, which the reader does not judge", group.layer_name))),
            };
            found.push(LayerShape { layer: group.layer_name.clone(), polygon });
        }
    }
    Ok(found)
}

/// lef21 reads a stripped copy of each file, written to `scratch`.
pub fn read(files: &[PathBuf], scratch: &Path) -> Result<Abstracts, String> {
    std::fs::create_dir_all(scratch).map_err(|error| format!("{}: {error}", scratch.display()))?;
    let mut abstracts = Abstracts::default();
    for (number, file) in files.iter().enumerate() {
        // stripped copy
        let text = std::fs::read_to_string(file).map_err(|error| format!("{}: cannot read LEF: {error}", file.display()))?;
        if text.trim().is_empty() {
            return Err(format!("{}: the LEF file is empty", file.display()));
        }
        if geometry::source::blank(&text) {
            return Err(format!("{}: the LEF file holds only comments", file.display()));
        }
        let (copy, stripped) = strip(file, &text);
        let copy_path = scratch.join(format!("{number}_{}", file.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default()));
        std::fs::write(&copy_path, &copy).map_err(|error| format!("{}: {error}", copy_path.display()))?;

        // macros
        let library = LefLibrary::open(&copy_path).map_err(|error| describe(file, &text, &copy, &error))?;
        abstracts.stripped.extend(stripped);
        for lef in &library.macros {
            let fail = |message: String| format!("{}: macro {}: {message}", file.display(), lef.name);
            let mut fractions = Vec::new();
            let size = lef.size.as_ref().map(|(width, height)| (nm(width, &mut fractions), nm(height, &mut fractions)));
            let origin = lef.origin.as_ref().map(|point| (nm(&point.x, &mut fractions), nm(&point.y, &mut fractions))).unwrap_or((0, 0));
            let mut pins = Vec::new();
            for pin in &lef.pins {
                let mut pin_shapes = Vec::new();
                for port in &pin.ports {
                    pin_shapes.extend(shapes(&port.layers, &mut fractions, &fail)?);
                }
                let supply = matches!(pin.use_, Some(LefPinUse::Power) | Some(LefPinUse::Ground));
                pins.push(Pin { name: pin.name.clone(), supply, shapes: pin_shapes });
            }
            let obstructions = shapes(&lef.obs, &mut fractions, &fail)?;
            let entry = Macro { name: lef.name.clone(), file: file.clone(), size, origin, site: lef.site.clone(), pins, obstructions, fractions };
            if abstracts.macros.insert(lef.name.clone(), entry).is_some() {
                return Err(fail("the macro is also in an earlier LEF file".into()));
            }
        }
    }
    if abstracts.macros.is_empty() {
        let names: Vec<String> = files.iter().map(|file| file.display().to_string()).collect();
        return Err(format!("{}: no MACRO in the LEF files", names.join(", ")));
    }
    Ok(abstracts)
}

fn describe(file: &Path, text: &str, copy: &str, error: &lef21::LefError) -> String {
    use lef21::LefError;
    let file = file.display();
    match error {
        LefError::Lex { next_char: Some(character), line, .. } => format!("{file}:{line}: the character '{character}' cannot start a LEF word, number or string"),
        LefError::Lex { next_char: None, line, .. } => format!("{file}:{line}: the file ends inside a LEF word"),
        LefError::Parse { msg, tp, state } => {
            // lef21 keeps the parser state private, so the line and the word are read from its debug text
            let state = format!("{state:?}");
            let line = state.split("line_num: ").nth(1).and_then(|rest| rest.split(|c: char| !c.is_ascii_digit()).next()).filter(|digits| !digits.is_empty());
            let token = state.split("token: \"").nth(1).and_then(|rest| rest.split('"').next()).unwrap_or("");
            let position = state.split("pos: ").nth(1).and_then(|rest| rest.split(|c: char| !c.is_ascii_digit()).next()).and_then(|digits| digits.parse::<usize>().ok());
            if token == "EOF" && position.is_some_and(|position| position >= copy.trim_end().chars().count()) {
                let last = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty()).last().map_or(1, |(index, _)| index + 1);
                return format!("{file}:{last}: the LEF file ends before END LIBRARY, so it was cut short or is incomplete");
            }
            let kind = format!("{tp:?}");
            let expected = kind.split("expected: ").nth(1).unwrap_or("another word").trim_end_matches([' ', '}']).to_lowercase();
            let reason = match kind.split([' ', '{']).next().unwrap_or("") {
                "Unsupported" => "a statement that lef21 does not support".to_string(),
                "InvalidKey" => "a keyword that is not allowed here".to_string(),
                "InvalidValue" => "a value that is not allowed here".to_string(),
                "InvalidToken" => format!("a word of the wrong kind, where {expected} was expected"),
                "RequiredWord" => format!("a missing word, where {expected} was expected"),
                _ => msg.clone().unwrap_or_else(|| "a statement out of place".into()),
            };
            match line {
                Some(line) => format!("{file}:{line}: lef21 cannot parse the statement at \"{token}\", {reason}"),
                None => format!("{file}: lef21 cannot parse the statement at \"{token}\", {reason}"),
            }
        }
        LefError::Boxed(inner) => format!("{file}: cannot read LEF: {inner}"),
        LefError::Str(text) => format!("{file}: cannot read LEF: {text}"),
    }
}
