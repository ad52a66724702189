/// Kit layers by their sky130 names, with GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon1,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Hvi,
    Hvntm,
    Npc,
    PrBoundary,
}

pub const ALL: [Layer; 16] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Licon1,
    Layer::Li1,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via,
    Layer::Met2,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Hvi,
    Layer::Hvntm,
    Layer::Npc,
    Layer::PrBoundary,
];

impl Layer {
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon1 => "licon1",
            Layer::Li1 => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Hvi => "hvi",
            Layer::Hvntm => "hvntm",
            Layer::Npc => "npc",
            Layer::PrBoundary => "prBoundary",
        }
    }

    pub fn from_name(name: &str) -> Option<Layer> {
        ALL.iter().copied().find(|layer| layer.name() == name)
    }

    /// GDS layer and datatype of the drawing purpose.
    pub fn drawing(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon1 => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Hvi => (75, 20),
            Layer::Hvntm => (125, 20),
            Layer::Npc => (95, 20),
            Layer::PrBoundary => (235, 4),
        }
    }

    /// GDS layer and datatype of the label and pin purposes, where the kit has them.
    pub fn label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell => Some((64, 5)),
            Layer::Li1 => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            _ => None,
        }
    }

    pub fn pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell => Some((64, 16)),
            Layer::Li1 => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            _ => None,
        }
    }
}

/// The substrate has no drawn layer, so its label and pin go on the kit's pwell purposes.
pub const PWELL_LABEL: (i16, i16) = (64, 59);
pub const PWELL_PIN: (i16, i16) = (122, 16);
