pub mod abutment;
pub mod grid;
pub mod lef;

use crate::description::{Description, Purpose};

pub fn layer_name(description: &Description, purpose: Purpose) -> String {
    description.purposes().get(&purpose).cloned().unwrap_or_else(|| format!("{}/{}", purpose.0, purpose.1))
}
