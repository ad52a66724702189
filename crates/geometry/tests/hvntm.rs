mod common;

use geometry::checks::{hvntm_enclosure, read_gds};
use geometry::{gds, generators, Layer, Rect};

#[test]
fn hvntm_encloses_thick_oxide_nmos() {
    let technology = common::technology();
    let enclosure = technology.rule("hvntm.3");
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("aon33.gds");
    let cells = generators::library(&technology);
    gds::write(&path, &cells).unwrap();
    let structures = read_gds(&path).unwrap();
    assert_eq!(structures.len(), cells.len());
    for (name, shapes) in &structures {
        let findings = hvntm_enclosure(shapes, enclosure).unwrap();
        assert!(findings.is_empty(), "{name}: {findings:?}");
    }
    let inverter = &structures.iter().find(|(name, _)| name == "aon33__inv_1").unwrap().1;
    assert!(inverter.iter().any(|(layer, _)| *layer == Layer::Hvntm));
}

/// A copy of inv_1 whose hvntm top edge stands `margin` above the top of its NMOS diffusion.
fn inverter_with_hvntm_margin(margin: i64) -> Vec<(Layer, Rect)> {
    let technology = common::technology();
    let cell = generators::library(&technology).into_iter().find(|cell| cell.name == "aon33__inv_1").unwrap();
    let nmos_top = cell.on(Layer::Diff).map(|rect| rect.top).min().unwrap();
    cell.shapes
        .iter()
        .map(|&(layer, rect)| match layer {
            Layer::Hvntm => (layer, Rect::new(rect.left, rect.bottom, rect.right, nmos_top + margin)),
            _ => (layer, rect),
        })
        .collect()
}

#[test]
fn hvntm_at_the_relaxed_enclosure_passes() {
    let enclosure = common::technology().rule("hvntm.3");
    assert_eq!(hvntm_enclosure(&inverter_with_hvntm_margin(enclosure), enclosure).unwrap(), vec![]);
}

#[test]
fn hvntm_one_grid_step_short_fails() {
    let technology = common::technology();
    let enclosure = technology.rule("hvntm.3");
    let findings = hvntm_enclosure(&inverter_with_hvntm_margin(enclosure - technology.template.grid), enclosure).unwrap();
    assert_eq!(findings.len(), 1);
    assert_eq!(findings[0].uncovered.height(), technology.template.grid);
}

#[test]
fn missing_hvntm_layer_fails() {
    let shapes: Vec<(Layer, Rect)> = inverter_with_hvntm_margin(300).into_iter().filter(|(layer, _)| *layer != Layer::Hvntm).collect();
    let error = hvntm_enclosure(&shapes, 225).unwrap_err();
    assert!(error.contains("no hvntm"), "{error}");
}

#[test]
fn missing_or_garbled_gds_fails() {
    let folder = tempfile::tempdir().unwrap();
    assert!(read_gds(&folder.path().join("absent.gds")).unwrap_err().contains("absent.gds"));
    let garbled = common::root().join("tests/cases/readers/garbled.gds");
    assert!(read_gds(&garbled).unwrap_err().contains("garbled.gds"));
}

#[test]
fn diffusion_straddling_the_nwell_edge_is_judged() {
    let technology = common::technology();
    let enclosure = technology.rule("hvntm.3");
    let nwell_bottom = technology.template.nwell.bottom;
    let mut shapes = inverter_with_hvntm_margin(enclosure);
    shapes.push((Layer::Diff, Rect::new(600, nwell_bottom - 200, 1000, nwell_bottom + 200)));
    let findings = hvntm_enclosure(&shapes, enclosure).unwrap();
    assert!(findings.iter().any(|finding| finding.diffusion.top == nwell_bottom + 200), "{findings:?}");
}
