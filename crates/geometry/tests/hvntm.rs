mod common;

use geometry::checks::{hvntm_enclosure, read_gds};
use gds21::{GdsBoundary, GdsElement, GdsPath, GdsPoint, GdsStructRef, GdsTextElem};
use geometry::{gds, generators, Layer, Rect};

#[test]
fn hvntm_encloses_thick_oxide_nmos() {
    let technology = common::technology();
    let enclosure = technology.rules.drawing("hvntm.3").unwrap();
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("aon33.gds");
    let cells = generators::library(&technology).unwrap();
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
    let cell = generators::library(&technology).unwrap().into_iter().find(|cell| cell.name == "aon33__inv_1").unwrap();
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
    let enclosure = common::technology().rules.drawing("hvntm.3").unwrap();
    assert_eq!(hvntm_enclosure(&inverter_with_hvntm_margin(enclosure), enclosure).unwrap(), vec![]);
}

#[test]
fn hvntm_one_grid_step_short_fails() {
    let technology = common::technology();
    let enclosure = technology.rules.drawing("hvntm.3").unwrap();
    let findings = hvntm_enclosure(&inverter_with_hvntm_margin(enclosure - technology.template.grid), enclosure).unwrap();
    assert_eq!(findings.len(), 1);
    assert_eq!(findings[0].layer, Layer::Hvntm);
    assert_eq!(findings[0].uncovered.height(), technology.template.grid);
}

fn without(shapes: Vec<(Layer, Rect)>, removed: &[Layer]) -> Vec<(Layer, Rect)> {
    shapes.into_iter().filter(|(layer, _)| !removed.contains(layer)).collect()
}

#[test]
fn missing_hvntm_layer_fails() {
    let enclosure = common::technology().rules.drawing("hvntm.3").unwrap();
    let shapes = without(inverter_with_hvntm_margin(enclosure), &[Layer::Hvntm]);
    let error = hvntm_enclosure(&shapes, enclosure).unwrap_err();
    assert!(error.contains("no hvntm"), "{error}");
}

#[test]
fn nmos_outside_hvi_fails() {
    let enclosure = common::technology().rules.drawing("hvntm.3").unwrap();
    let shapes = without(inverter_with_hvntm_margin(enclosure), &[Layer::Hvi]);
    let findings = hvntm_enclosure(&shapes, enclosure).unwrap();
    let nmos = shapes.iter().filter(|(layer, rect)| *layer == Layer::Diff && rect.top < common::technology().template.nwell.bottom).count();
    assert_eq!(findings.len(), nmos, "{findings:?}");
    assert!(findings.iter().all(|finding| finding.layer == Layer::Hvi && finding.uncovered == finding.diffusion), "{findings:?}");

    let shapes = without(inverter_with_hvntm_margin(enclosure), &[Layer::Hvi, Layer::Hvntm]);
    assert!(hvntm_enclosure(&shapes, enclosure).unwrap_err().contains("no hvntm"));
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
    let enclosure = technology.rules.drawing("hvntm.3").unwrap();
    let nwell_bottom = technology.template.nwell.bottom;
    let mut shapes = inverter_with_hvntm_margin(enclosure);
    shapes.push((Layer::Diff, Rect::new(600, nwell_bottom - 200, 1000, nwell_bottom + 200)));
    let findings = hvntm_enclosure(&shapes, enclosure).unwrap();
    assert!(findings.iter().any(|finding| finding.diffusion.top == nwell_bottom + 200), "{findings:?}");
}

/// The inverter written to GDS with one more element in its structure.
fn gds_with(element: GdsElement) -> Result<Vec<(String, Vec<(Layer, Rect)>)>, String> {
    let technology = common::technology();
    let cells: Vec<_> = generators::library(&technology).unwrap().into_iter().filter(|cell| cell.name == "aon33__inv_1").collect();
    let mut library = gds::library("aon33", &cells);
    library.structs[0].elems.push(element);
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("aon33.gds");
    library.save(&path).unwrap();
    read_gds(&path)
}

#[test]
fn unknown_gds_layers_and_elements_fail() {
    let square = vec![GdsPoint::new(0, 0), GdsPoint::new(100, 0), GdsPoint::new(100, 100), GdsPoint::new(0, 100), GdsPoint::new(0, 0)];
    let boundary = |layer, datatype| GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: square.clone(), ..Default::default() });

    // hvntm one datatype off, and a layer the project never draws
    for (layer, datatype) in [(125, 44), (81, 4)] {
        let error = gds_with(boundary(layer, datatype)).unwrap_err();
        assert!(error.contains(&format!("aon33__inv_1: boundary on {layer}/{datatype}")), "{error}");
    }
    let error = gds_with(GdsElement::GdsTextElem(GdsTextElem { string: "A".into(), layer: 68, texttype: 20, xy: GdsPoint::new(0, 0), ..Default::default() })).unwrap_err();
    assert!(error.contains("label A on 68/20"), "{error}");
    let error = gds_with(GdsElement::GdsStructRef(GdsStructRef { name: "aon33__inv_1".into(), xy: GdsPoint::new(0, 0), ..Default::default() })).unwrap_err();
    assert!(error.contains("a structure reference"), "{error}");
    let error = gds_with(GdsElement::GdsPath(GdsPath { layer: 68, datatype: 20, xy: square.clone(), ..Default::default() })).unwrap_err();
    assert!(error.contains("a path"), "{error}");

    // the pin and label purposes that the writer uses are read
    gds_with(boundary(68, 16)).unwrap();
}
