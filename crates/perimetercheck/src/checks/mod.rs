pub mod abutment;
pub mod contacts;
pub mod grid;
pub mod lef;
pub mod minimum_edges;

use crate::description::{Description, Purpose};

pub fn layer_name(description: &Description, purpose: Purpose) -> String {
    description.purposes().get(&purpose).cloned().unwrap_or_else(|| format!("{}/{}", purpose.0, purpose.1))
}
