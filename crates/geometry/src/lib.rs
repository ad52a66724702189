pub mod cell;
pub mod checks;
pub mod gds;
pub mod generators;
pub mod layer;
pub mod lef;
pub mod rules;
pub mod shape;
pub mod source;
pub mod template;

pub use cell::{Cell, Direction, Pin, Use};
pub use layer::Layer;
pub use rules::Rules;
pub use shape::Rect;
pub use template::Template;

use std::path::Path;

/// Rules and template read together, as every generator needs both.
pub struct Technology {
    pub rules: Rules,
    pub template: Template,
}

impl Technology {
    pub fn load(directory: &Path) -> Result<Self, String> {
        let rules = Rules::load(&directory.join("rules.toml"))?;
        let template = Template::load(&directory.join("template.toml"))?;
        template.check_budget(&rules)?;
        Ok(Technology { rules, template })
    }
}
