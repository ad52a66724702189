use crate::layout::CellLayout;
use crate::polygon::{self, contours_of, Shape};
use geometry::layer::Layer;

/// Shapes of one cell by layer name or expression text.
pub type Known = std::collections::HashMap<String, Vec<Shape>>;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Operator {
    And,
    Not,
    Or,
    Over,
}

/// Layers combined from left to right: `&` keeps the common part, `-` takes away, `|` joins, and `over` keeps
/// the shapes of the left side that share area with the right. `difftap` is diff and tap together.
#[derive(Clone, Debug)]
pub struct Expression {
    pub text: String,
    first: String,
    rest: Vec<(Operator, String)>,
}

const COMBINED: [&str; 1] = ["difftap"];

fn known(name: &str) -> bool {
    COMBINED.contains(&name) || Layer::from_name(name).is_some_and(|layer| layer != Layer::PrBoundary)
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression, String> {
        let words: Vec<&str> = text.split_whitespace().collect();
        let fail = |message: String| format!("layer expression '{text}': {message}");
        if words.len() % 2 == 0 {
            return Err(fail("a layer name must stand on each side of every operator".into()));
        }
        for name in words.iter().step_by(2) {
            if !known(name) {
                return Err(fail(format!("{name} is not a layer")));
            }
        }
        let mut rest = Vec::new();
        for pair in words[1..].chunks(2) {
            let operator = match pair[0] {
                "&" => Operator::And,
                "-" => Operator::Not,
                "|" => Operator::Or,
                "over" => Operator::Over,
                other => return Err(fail(format!("{other} is not an operator"))),
            };
            rest.push((operator, pair[1].to_string()));
        }
        Ok(Expression { text: words.join(" "), first: words[0].to_string(), rest })
    }

    /// The shapes of the expression in `layout`, drawn purposes only, with the layers and expressions already
    /// found in `known`, which keeps what this one finds.
    pub fn shapes(&self, layout: &CellLayout, known: &mut Known) -> Vec<Shape> {
        if let Some(shapes) = known.get(&self.text) {
            return shapes.clone();
        }
        let layer = |name: &str, known: &mut Known| known.entry(name.to_string()).or_insert_with(|| drawn(layout, name)).clone();
        let mut shapes = layer(&self.first, known);
        for (operator, name) in &self.rest {
            let other = layer(name, known);
            shapes = match operator {
                Operator::And => polygon::intersection(&contours_of(&shapes), &contours_of(&other)),
                Operator::Not => polygon::difference(&contours_of(&shapes), &contours_of(&other)),
                Operator::Or => polygon::merge(&[contours_of(&shapes), contours_of(&other)].concat()),
                Operator::Over => polygon::overlapping(&shapes, &other),
            };
        }
        known.insert(self.text.clone(), shapes.clone());
        shapes
    }
}

/// The merged drawing of a layer, or of diff and tap for `difftap`.
pub fn drawn(layout: &CellLayout, name: &str) -> Vec<Shape> {
    let layers: Vec<Layer> = match name {
        "difftap" => vec![Layer::Diff, Layer::Tap],
        other => Layer::from_name(other).into_iter().collect(),
    };
    let purposes: Vec<(i16, i16)> = layers.iter().map(|layer| layer.drawing()).collect();
    polygon::merge(&layout.on(&purposes))
}
