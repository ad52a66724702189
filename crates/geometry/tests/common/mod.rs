use std::path::PathBuf;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn technology() -> geometry::Technology {
    geometry::Technology::load(&root().join("tech")).expect("the project's technology loads")
}
