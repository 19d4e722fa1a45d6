//! GDS and LEF of a built cell, and the site LEF.

use crate::cell::Built;
use crate::geom::{cover, union_area, Rect, Shapes};
use crate::netlist::{Direction, Netlist};
use crate::rules::Rules;
use crate::template::Template;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::*;
use rust_decimal::{Decimal, RoundingStrategy};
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

/// Gate and diffusion area that the net of one signal pin reaches, in nm2.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Antenna {
    pub gate: i64,
    pub diffusion: i64,
}

/// The antenna figures of each signal pin, in port order. The gate area is W x L of every gate on
/// the pin's net in the netlist. The diffusion area is the union of the drawn Activ beside the
/// gates on the net, so a junction that two fingers share counts once. Each pin states what its
/// net reaches whatever its direction, so an inout pin may carry both figures, but an output must
/// reach a diffusion and any other pin a gate or a diffusion.
pub fn antenna(netlist: &Netlist, sides: &[(String, Rect)]) -> Result<Vec<(String, Antenna)>, String> {
    let cell = &netlist.name;
    let mut out = Vec::new();
    for pin in netlist.signal_ports() {
        let direction = netlist.directions.get(&pin).ok_or_else(|| format!("{cell}: pin {pin} has no direction"))?;
        let gate = netlist.devices.iter().filter(|d| d.gate == pin).map(|d| d.w * d.l).sum();
        let drawn: Vec<Rect> = sides.iter().filter(|(net, _)| *net == pin).map(|(_, r)| *r).collect();
        let junction = netlist.devices.iter().find(|d| d.drain == pin || d.source == pin);
        match (junction, drawn.is_empty()) {
            (Some(d), true) => return Err(format!("{cell}: pin {pin} is a junction of {} but has no drawn Activ", d.name)),
            (None, false) => return Err(format!("{cell}: pin {pin} has drawn Activ but is no drain or source in the netlist")),
            _ => {}
        }
        let diffusion = union_area(&drawn);
        if *direction == Direction::Output && diffusion == 0 {
            return Err(format!("{cell}: output {pin} reaches no diffusion"));
        }
        if gate == 0 && diffusion == 0 {
            return Err(format!("{cell}: pin {pin} reaches no gate and no diffusion"));
        }
        out.push((pin, Antenna { gate, diffusion }));
    }
    Ok(out)
}

/// An area in um2 to four decimals like the kit's LEF, cut towards zero so that we never state more
/// gate or diffusion than is drawn, which would relax the antenna ratios.
pub fn square_um(nm2: i64) -> Result<Decimal, String> {
    let area = Decimal::new(nm2, 6).round_dp_with_strategy(4, RoundingStrategy::ToZero).normalize();
    if area <= Decimal::ZERO {
        return Err(format!("an area of {nm2} nm2 is below the 0.0001 um2 that the LEF can state"));
    }
    Ok(area)
}

/// lef21 0.2.0 keeps the fields of an antenna attribute private, so we make each through its serde form.
fn antenna_attribute(key: &str, nm2: i64) -> Result<LefPinAntennaAttr, String> {
    let area = square_um(nm2).map_err(|e| format!("{key}: {e}"))?;
    let value = serde_json::json!({ "key": key, "val": area.to_string(), "layer": "Metal1" });
    serde_json::from_value(value).map_err(|e| format!("{key}: {e}"))
}

fn units() -> LefUnits {
    LefUnits { database_microns: Some(LefDbuPerMicron::try_new(Decimal::new(1000, 0)).unwrap()), ..Default::default() }
}

pub fn lef_text(built: &Built, template: &Template) -> Result<String, String> {
    let netlist = &built.netlist;
    let antennas = antenna(netlist, &built.sides)?;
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
        // like the kit, the oxide model goes just before the gate area that it governs
        let mut antenna_model = None;
        let mut antenna_attrs = Vec::new();
        if let Some((_, figures)) = antennas.iter().find(|(pin, _)| pin == port) {
            let at = |e: String| format!("{}: pin {port}: {e}", built.name);
            if figures.gate > 0 {
                antenna_model = Some(LefAntennaModel::Oxide1);
                antenna_attrs.push(antenna_attribute("ANTENNAGATEAREA", figures.gate).map_err(at)?);
            }
            if figures.diffusion > 0 {
                antenna_attrs.push(antenna_attribute("ANTENNADIFFAREA", figures.diffusion).map_err(at)?);
            }
        }
        pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            shape,
            antenna_model,
            antenna_attrs,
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::{case, kit};
    use crate::devices;
    use crate::netlist::Channel;
    use crate::place::{fingers, Column, Placed, Placement};
    use crate::rules::tests::kit_rules;
    use crate::solver::tests::solver;

    /// Columns at the given gate centres, each finger turned so that the named net is on its right.
    fn placement(netlist: &Netlist, columns: &[(i64, &[(&str, &str)])], width: i64) -> Placement {
        let k = kit();
        let all = fingers(netlist, &k.template, &k.dims).unwrap();
        let placed = columns
            .iter()
            .map(|&(x, chosen)| {
                let mut column = Column { gate: String::new(), n: None, p: None };
                for &(device, right) in chosen {
                    let (channel, mut f) = all.iter().find(|f| f.1.device == device).cloned().unwrap();
                    if f.right != right {
                        assert_eq!(f.left, right, "{device} has no side {right}");
                        std::mem::swap(&mut f.left, &mut f.right);
                    }
                    column.gate = f.gate.clone();
                    match channel {
                        Channel::N => column.n = Some(f),
                        Channel::P => column.p = Some(f),
                    }
                }
                Placed { column, x }
            })
            .collect();
        Placement { placed, width, width_without_pairs: width, solves: Vec::new(), nearest: None }
    }

    fn fixture(name: &str) -> Netlist {
        Netlist::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/antenna/{name}.cdl"))).unwrap()
    }

    /// The netlist of a fixture and the Activ beside its gates as drawn at the given columns.
    fn drawn(name: &str, columns: &[(i64, &[(&str, &str)])]) -> (Netlist, Vec<(String, Rect)>) {
        let k = kit();
        let netlist = fixture(name);
        let devices = devices::build(&placement(&netlist, columns, 1920), &netlist, &k.template, &k.dims).unwrap();
        (netlist, devices.sides)
    }

    fn figures(name: &str, columns: &[(i64, &[(&str, &str)])]) -> Vec<(String, Antenna)> {
        let (netlist, sides) = drawn(name, columns);
        antenna(&netlist, &sides).unwrap()
    }

    fn of(figures: &[(String, Antenna)], pin: &str) -> Antenna {
        figures.iter().find(|f| f.0 == pin).unwrap().1
    }

    /// The drain of a finger at the end of its Activ reaches past its gate edge by Cnt.f to the
    /// contact, Cnt.a over it and Cnt.c beyond it, 0.11 + 0.16 + 0.07 = 0.34 um.
    const END_DRAIN_NM: i64 = 110 + 160 + 70;

    #[test]
    fn the_hand_figures_hold_the_kit_rule_values() {
        let rules = kit_rules();
        let values: Vec<f64> = ["Cnt_f", "Cnt_a", "Cnt_c", "Act_c"].iter().map(|k| rules.um(k).unwrap()).collect();
        assert_eq!(values, [0.11, 0.16, 0.07, 0.23]);
    }

    #[test]
    fn inverter_gate_and_drain_areas_by_hand() {
        let found = figures("inverter", &[(600, &[("MN0", "VSS"), ("MP0", "VDD")])]);
        // (0.74 + 1.12) x 0.13 um2, the kit's figure for sg13g2_inv_1
        assert_eq!(of(&found, "A"), Antenna { gate: 241_800, diffusion: 0 });
        // 0.34 x (0.74 + 1.12) um2
        assert_eq!(of(&found, "Y"), Antenna { gate: 0, diffusion: END_DRAIN_NM * (740 + 1120) });
        assert_eq!(of(&found, "Y").diffusion, 632_400);
        assert_eq!(square_um(241_800).unwrap().to_string(), "0.2418");
        assert_eq!(square_um(632_400).unwrap().to_string(), "0.6324");
        assert_eq!(found.len(), 2, "supply pins have no antenna figures");
    }

    #[test]
    fn an_input_sums_every_gate_on_its_net() {
        // Y at the left end, then MN1 and MP1 as two fingers each, sharing Z between gates 0.51 um apart
        let found = figures(
            "fanout",
            &[
                (600, &[("MN0", "VSS"), ("MP0", "VDD")]),
                (1110, &[("MN1.0", "Z"), ("MP1.0", "Z")]),
                (1620, &[("MN1.1", "VSS"), ("MP1.1", "VDD")]),
            ],
        );
        // (0.74 + 1.12 + 1.00 + 1.48) x 0.13 um2, each device at its whole width
        assert_eq!(of(&found, "A").gate, 564_200);
        assert_eq!(of(&found, "Y").diffusion, END_DRAIN_NM * (740 + 1120));
        // gate edge to gate edge 0.51 - 0.13 = 0.38 um, fingers of 0.50 and 0.74 um
        assert_eq!(of(&found, "Z").diffusion, 380 * (500 + 740));
    }

    #[test]
    fn a_junction_that_two_fingers_share_counts_once() {
        // MN0 (0.74) and MN1 (0.50) share Y between gates at 0.60 and 1.11 um. MN0's Activ runs Act.c
        // past its gate edge at 0.665 to 0.895, MN1's from the middle at 0.855 to its gate edge at 1.045.
        let (netlist, sides) = drawn("nor2", &[(600, &[("MN0", "Y"), ("MP0", "mid")]), (1110, &[("MN1", "VSS"), ("MP1", "Y")])]);
        let found = antenna(&netlist, &sides).unwrap();
        let junction = 230 * 740 + (1045 - 895) * 500;
        let overlap = (895 - 855) * 500;
        assert_eq!(of(&found, "Y").diffusion, junction + END_DRAIN_NM * 1120);
        assert_eq!(of(&found, "Y").diffusion, 626_000);
        // a plain sum of the sides would hold the overlap twice
        let summed: i64 = sides.iter().filter(|s| s.0 == "Y").map(|s| s.1.width() * s.1.height()).sum();
        assert_eq!(summed, 626_000 + overlap);
    }

    #[test]
    fn an_inout_pin_states_both_figures() {
        let found = figures("keeper", &[(600, &[("MN1", "VSS"), ("MP1", "VDD")]), (1110, &[("MN0", "n1"), ("MP0", "n1")])]);
        assert_eq!(of(&found, "SH"), Antenna { gate: (740 + 1120) * 130, diffusion: END_DRAIN_NM * (500 + 740) });
    }

    #[test]
    fn an_output_without_a_drain_fails() {
        let netlist = fixture("undriven_output");
        let err = antenna(&netlist, &[]).unwrap_err();
        assert_eq!(err, "undriven_output: output Y reaches no diffusion");
    }

    #[test]
    fn an_input_on_no_device_fails() {
        let netlist = fixture("floating_input");
        let err = antenna(&netlist, &[]).unwrap_err();
        assert_eq!(err, "floating_input: pin B reaches no gate and no diffusion");
    }

    #[test]
    fn drawn_activ_that_disagrees_with_the_netlist_fails() {
        let netlist = fixture("inverter");
        let err = antenna(&netlist, &[]).unwrap_err();
        assert_eq!(err, "inverter: pin Y is a junction of MN0 but has no drawn Activ");
        let stray = [("A".to_string(), Rect::new(0, 0, 340, 740)), ("Y".to_string(), Rect::new(600, 0, 940, 740))];
        let err = antenna(&netlist, &stray).unwrap_err();
        assert_eq!(err, "inverter: pin A has drawn Activ but is no drain or source in the netlist");
        let mut undirected = netlist.clone();
        undirected.directions.remove("Y");
        let err = antenna(&undirected, &stray[1..]).unwrap_err();
        assert_eq!(err, "inverter: pin Y has no direction");
    }

    #[test]
    fn areas_print_to_four_decimals_cut_towards_zero() {
        let printed = |nm2: i64| square_um(nm2).map(|a| a.to_string());
        assert_eq!(printed(100).unwrap(), "0.0001");
        assert!(printed(99).unwrap_err().contains("99 nm2"));
        assert!(printed(0).is_err());
        assert!(printed(-100).is_err());
        assert_eq!(printed(241_850).unwrap(), "0.2418");
        assert_eq!(printed(241_899).unwrap(), "0.2418");
        assert_eq!(printed(241_900).unwrap(), "0.2419");
        assert_eq!(printed(2_000_000).unwrap(), "2");
        assert_eq!(printed(12_345_678).unwrap(), "12.3456");
    }

    /// The lines of one pin in a LEF text, from PIN to END, trimmed.
    fn pin_lines(lef: &str, pin: &str) -> Vec<String> {
        let lines: Vec<String> = lef.lines().map(|l| l.trim().to_string()).collect();
        let start = lines.iter().position(|l| *l == format!("PIN {pin}")).unwrap_or_else(|| panic!("no pin {pin} in\n{lef}"));
        let end = lines[start..].iter().position(|l| *l == format!("END {pin}")).unwrap();
        lines[start..start + end].to_vec()
    }

    #[test]
    fn inverter_lef_states_its_antennas_like_the_kit() {
        let k = kit();
        let (netlist, cell) = case("antenna/inverter", "antenna/inverter");
        let built = crate::cell::build(netlist, &cell, &k.template, &k.dims, &solver("antenna_inverter")).unwrap();
        let lef = lef_text(&built, &k.template).unwrap();
        let a = pin_lines(&lef, "A");
        assert_eq!(
            a[1..5],
            ["DIRECTION INPUT ;", "USE SIGNAL ;", "ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.2418 LAYER Metal1 ;"],
            "{lef}"
        );
        let y = pin_lines(&lef, "Y");
        assert_eq!(y[1..4], ["DIRECTION OUTPUT ;", "USE SIGNAL ;", "ANTENNADIFFAREA 0.6324 LAYER Metal1 ;"], "{lef}");
        assert!(!y.iter().any(|l| l.starts_with("ANTENNAMODEL")), "{lef}");
        for supply in ["VDD", "VSS"] {
            assert!(!pin_lines(&lef, supply).iter().any(|l| l.starts_with("ANTENNA")), "{lef}");
        }
    }

    #[test]
    fn a_pin_area_below_the_printed_least_fails_in_the_lef() {
        let k = kit();
        let netlist = fixture("inverter");
        let sides = vec![("Y".to_string(), Rect::new(0, 0, 9, 11))];
        let built = Built {
            name: "inverter".into(),
            width: 1920,
            shapes: Shapes::default(),
            netlist,
            placement: None,
            routed: None,
            nearest: None,
            orders: 0,
            sides,
        };
        let err = lef_text(&built, &k.template).unwrap_err();
        assert_eq!(err, "inverter: pin Y: ANTENNADIFFAREA: an area of 99 nm2 is below the 0.0001 um2 that the LEF can state");
    }
}
