//! GDS and LEF of a built cell, and the site LEF.

use crate::cell::Built;
use crate::geom::{cover, Shapes};
use crate::netlist::Direction;
use crate::rules::Rules;
use crate::template::Template;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::*;
use rust_decimal::Decimal;
use std::path::Path;

fn fixed_dates() -> GdsDateTimes {
    let epoch = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

pub fn write_gds(built: &Built, rules: &Rules, path: &Path) -> Result<(), String> {
    let mut cell = GdsStruct::new(&built.name);
    cell.dates = fixed_dates();
    for (layer, shapes) in &built.shapes.layers {
        let (l, d) = rules.layer(layer)?;
        for (r, _) in shapes {
            let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: l,
                datatype: d,
                xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
                ..Default::default()
            }));
        }
    }
    for label in &built.shapes.labels {
        let (l, d) = rules.layer(&label.layer)?;
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: l,
            texttype: d,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("ectal");
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    library.save(path).map_err(|e| format!("{}: {e:?}", path.display()))
}

fn um(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn rect(r: &crate::geom::Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer(name: &str, rects: Vec<crate::geom::Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn metal(shapes: &Shapes, layer: &str, keep: impl Fn(Option<&str>) -> bool) -> Vec<crate::geom::Rect> {
    let rects: Vec<crate::geom::Rect> = shapes.on(layer).filter(|(_, net)| keep(net.as_deref())).map(|(r, _)| *r).collect();
    cover(&rects)
}

fn units() -> LefUnits {
    LefUnits { database_microns: Some(LefDbuPerMicron::try_new(Decimal::new(1000, 0)).unwrap()), ..Default::default() }
}

pub fn lef_text(built: &Built, template: &Template) -> Result<String, String> {
    let netlist = &built.netlist;
    let mut pins = Vec::new();
    for port in &netlist.ports {
        let is = |net: Option<&str>| net == Some(port.as_str());
        let mut layers = vec![layer("Metal1", metal(&built.shapes, "metal1_drw", is))];
        let m2 = metal(&built.shapes, "metal2_drw", is);
        if !m2.is_empty() {
            layers.push(layer("Metal2", m2));
        }
        let (direction, use_, shape) = match port.as_str() {
            "VDD" => (LefPinDirection::Inout, LefPinUse::Power, Some(LefPinShape::Abutment)),
            "VSS" => (LefPinDirection::Inout, LefPinUse::Ground, Some(LefPinShape::Abutment)),
            _ => {
                let direction = match netlist.directions[port] {
                    Direction::Input => LefPinDirection::Input,
                    Direction::Output => LefPinDirection::Output { tristate: false },
                    Direction::Inout => LefPinDirection::Inout,
                };
                (direction, LefPinUse::Signal, None)
            }
        };
        pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            ..Default::default()
        });
    }
    let internal = |net: Option<&str>| !net.is_some_and(|n| netlist.ports.iter().any(|p| p == n));
    let mut obs = Vec::new();
    let m1 = metal(&built.shapes, "metal1_drw", internal);
    if !m1.is_empty() {
        obs.push(layer("Metal1", m1));
    }
    let m2 = metal(&built.shapes, "metal2_drw", internal);
    if !m2.is_empty() {
        obs.push(layer("Metal2", m2));
    }
    let sites = built.width / template.site_width;
    let mut cell = LefMacro::new(&built.name);
    cell.class = Some(LefMacroClass::Core { tp: None });
    cell.foreign = Some(LefForeign { cell_name: built.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: Unsupported });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(sites * template.site_width), um(template.height)));
    cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell.site = Some(template.site.clone());
    cell.pins = pins;
    cell.obs = obs;
    let mut library = LefLibrary::new();
    library.version = Some(Decimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(units());
    library.macros.push(cell);
    let text = library.to_string().map_err(|e| format!("{}: LEF: {e:?}", built.name))?;
    // lef21 0.2.0 ends the MACRO line with a semicolon, which the LEF grammar does not allow and
    // OpenROAD answers by discarding the whole file.
    let opening = format!("MACRO {} ;", built.name);
    let text = text
        .lines()
        .map(|l| if l.trim_end() == opening { format!("MACRO {}", built.name) } else { l.to_string() })
        .collect::<Vec<_>>()
        .join("\n");
    Ok(format!("# Generated by `ectal build` from cells/{}.cdl and the template\n{text}\n", built.name))
}

/// Written as text because lef21 0.2.0 ends the SITE and END lines of a site with a
/// semicolon, which LEF readers refuse.
pub fn site_lef_text(template: &Template) -> String {
    format!(
        "# Generated by `ectal template` from the template\nVERSION 5.8 ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\nSITE {site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {w} BY {h} ;\nEND {site}\n\nEND LIBRARY\n",
        site = template.site,
        w = um(template.site_width),
        h = um(template.height)
    )
}
