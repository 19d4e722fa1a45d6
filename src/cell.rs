//! One cell from its netlist, description and the template: placement, routing and shapes.

use crate::devices::{self, Devices};
use crate::dims::Dims;
use crate::geom::{Rect, Shapes};
use crate::netlist::{CellFile, Channel, Netlist};
use crate::place::{Nearest, Orders, Placement};
use crate::route::{self, Fixed, Layer, Routed, Unrouted};
use crate::solver::Solver;
use crate::template::Template;

pub struct Built {
    pub name: String,
    pub width: i64,
    pub shapes: Shapes,
    pub netlist: Netlist,
    pub placement: Option<Placement>,
    pub routed: Option<Routed>,
    /// The closest diffusions of any sensitive pair as drawn
    pub nearest: Option<Nearest>,
    /// Placement orders tried until one routed
    pub orders: usize,
    /// Activ beside each gate with its net, as drawn
    pub sides: Vec<(String, Rect)>,
}

pub fn build(netlist: Netlist, cell: &CellFile, template: &Template, dims: &Dims, solver: &Solver) -> Result<Built, String> {
    cell.check_against(&netlist)?;
    match cell.kind.as_str() {
        "tap" | "fill" => {
            if !netlist.devices.is_empty() {
                return Err(format!("{}: a {} cell has no devices", netlist.name, cell.kind));
            }
            let width = cell.sites.unwrap() * template.site_width;
            let mut shapes = Shapes::default();
            frame(&mut shapes, width, cell.kind != "tap", template, dims);
            if cell.kind == "tap" {
                tap_fills(&mut shapes, width, template, dims);
            }
            Ok(Built { name: netlist.name.clone(), width, shapes, netlist, placement: None, routed: None, nearest: None, orders: 0, sides: Vec::new() })
        }
        _ => logic(netlist, cell, template, dims, solver),
    }
}

fn logic(netlist: Netlist, cell: &CellFile, template: &Template, dims: &Dims, solver: &Solver) -> Result<Built, String> {
    let name = netlist.name.clone();
    let (mut orders, first) = Orders::first(&name, &netlist, cell, template, dims, solver)?;
    first_routed(&name, &mut orders, first, solver, |placement| finish(netlist.clone(), cell, placement, template, dims, solver))
}

/// Routes each order in turn until one settles, within the counts that `Orders::again` keeps.
fn first_routed(
    name: &str,
    orders: &mut Orders,
    first: Placement,
    solver: &Solver,
    mut route: impl FnMut(Placement) -> Result<Built, Unrouted>,
) -> Result<Built, String> {
    let mut next = Some(first);
    let mut last = String::new();
    while let Some(placement) = next {
        match route(placement) {
            Ok(mut built) => {
                built.orders = orders.tried.len();
                return Ok(built);
            }
            Err(Unrouted::Failed(why)) => return Err(why),
            Err(Unrouted::Unsettled(why)) => {
                eprintln!("{why}; asking for another order");
                last = why;
                next = orders.again(solver)?;
            }
        }
    }
    let first = orders.first_sites();
    let at = |sites: i64| orders.tried.iter().filter(|&&s| s == sites).count();
    Err(format!(
        "{name}: routing did not settle on any of {} orders, {} at {first} sites and {} at {} sites; {}; the last: {last}",
        orders.tried.len(),
        at(first),
        at(first + 1),
        first + 1,
        orders.summary()
    ))
}

/// Placement and devices without routing or shapes, for the drawn-spacing check of a placement.
pub fn place_only(netlist: Netlist, cell: &CellFile, template: &Template, dims: &Dims, solver: &Solver) -> Result<Built, String> {
    cell.check_against(&netlist)?;
    let (_, placement) = Orders::first(&netlist.name, &netlist, cell, template, dims, solver)?;
    let devices = devices::build(&placement, &netlist, template, dims)?;
    let nearest = devices.nearest(cell);
    let (name, width) = (netlist.name.clone(), placement.width);
    let sides = devices.sides;
    Ok(Built { name, width, shapes: Shapes::default(), netlist, placement: Some(placement), routed: None, nearest, orders: 1, sides })
}

/// Devices, routing and labels of a placed cell.
pub fn finish(
    netlist: Netlist,
    cell: &CellFile,
    placement: Placement,
    template: &Template,
    dims: &Dims,
    solver: &Solver,
) -> Result<Built, Unrouted> {
    let name = netlist.name.clone();
    let width = placement.width;
    let devices = devices::build(&placement, &netlist, template, dims)?;
    // Check the drawn spacing before routing, so that a placement breaking it fails with its pair named.
    let nearest = devices.nearest(cell);
    if let Some(Nearest { nm, pair, nets: (a, b) }) = &nearest {
        if *nm < template.sensitive_spacing as f64 {
            let (apart, sites) = (nm / 1000.0, width / template.site_width);
            return Err(format!(
                "{name}: at {sites} sites, diffusions {a} and {b} of pair {pair} stand {apart:.4} um apart as drawn, closer than sensitive_spacing"
            )
            .into());
        }
    }
    let mut shapes = Shapes::default();
    frame(&mut shapes, width, true, template, dims);
    let fixed = draw_devices(&mut shapes, &devices, width, template)?;
    let routed = route::route(&name, &netlist, &devices, &fixed, width, template, dims, solver)?;
    for (layer, rect, net) in &routed.shapes {
        let name = match layer {
            Layer::Poly => "gatpoly_drw",
            Layer::Cont => "cont_drw",
            Layer::Metal1 => "metal1_drw",
            Layer::Via1 => "via1_drw",
            Layer::Metal2 => "metal2_drw",
        };
        shapes.add(name, *rect, Some(net));
    }
    // pins and storage labels
    for port in netlist.signal_ports() {
        let &(_, x, y) = routed
            .access
            .iter()
            .find(|a| a.0 == port)
            .ok_or_else(|| format!("{name}: pin {port} has no access point"))?;
        shapes.label("metal1_text", &port, x, y);
    }
    for node in &cell.storage {
        let (rect, _) = shapes
            .on("metal1_drw")
            .find(|(_, net)| net.as_deref() == Some(node))
            .ok_or_else(|| format!("{name}: storage node {node} has no Metal1"))?;
        let (x, y) = ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2);
        shapes.label("metal1_text", node, x, y);
    }
    let pins: Vec<(Rect, Option<String>)> = shapes
        .on("metal1_drw")
        .filter(|(_, net)| net.as_ref().is_some_and(|n| netlist.ports.contains(n)))
        .cloned()
        .collect();
    for (rect, net) in pins {
        shapes.add("metal1_pin", rect, net.as_deref());
    }
    shapes.normalise();
    let sides = devices.sides;
    Ok(Built { name, width, shapes, netlist, placement: Some(placement), routed: Some(routed), nearest, orders: 1, sides })
}

/// Rails, guard rings with their contacts, wells, implants and the boundary.
fn frame(shapes: &mut Shapes, width: i64, p_region_psd: bool, template: &Template, dims: &Dims) {
    let h = template.height;
    let rail = template.rail_width / 2;
    shapes.add("metal1_drw", Rect::new(0, -rail, width, rail), Some("VSS"));
    shapes.add("metal1_drw", Rect::new(0, h - rail, width, h + rail), Some("VDD"));
    shapes.add("metal1_pin", Rect::new(0, -rail, width, rail), Some("VSS"));
    shapes.add("metal1_pin", Rect::new(0, h - rail, width, h + rail), Some("VDD"));
    shapes.label("metal1_text", "VSS", width / 2, 0);
    shapes.label("metal1_text", "VDD", width / 2, h);
    let ptap = template.ptap_ring();
    let ntap = template.ntap_ring();
    shapes.add("activ_drw", Rect::new(0, ptap.0, width, ptap.1), None);
    shapes.add("activ_drw", Rect::new(0, ntap.0, width, ntap.1), None);
    let mut x = template.site_width / 2;
    while x < width {
        shapes.add("cont_drw", Rect::centred(x, 0, dims.cnt, dims.cnt), None);
        shapes.add("cont_drw", Rect::centred(x, h, dims.cnt, dims.cnt), None);
        x += template.site_width;
    }
    let over = template.overhang_psd;
    shapes.add("psd_drw", Rect::new(-over, template.psd_ring.0, width + over, template.psd_ring.1), None);
    if p_region_psd {
        let over = template.overhang_psd_p;
        shapes.add("psd_drw", Rect::new(-over, template.psd_p.0, width + over, template.psd_p.1), None);
    }
    let well = template.overhang_nwell;
    shapes.add("nwell_drw", Rect::new(-well, template.nwell_edge, width + well, template.nwell_top), None);
    shapes.add("prboundary_drw", Rect::new(0, 0, width, h), None);
}

/// Full-height ties of the tap cell: ptap1 over the n-channel region, ntap1 over the p-channel region.
fn tap_fills(shapes: &mut Shapes, width: i64, template: &Template, dims: &Dims) {
    let inset = template.site_width / 2;
    let (x0, x1) = (inset, width - inset);
    let ptap = Rect::new(x0, 0, x1, template.n_region.1);
    let ntap = Rect::new(x0, template.p_region.0, x1, template.height);
    shapes.add("activ_drw", ptap, None);
    shapes.add("activ_drw", ntap, None);
    let over = template.overhang_psd;
    shapes.add("psd_drw", Rect::new(x0 - over, 0, x1 + over, template.n_region.1 + over), None);
    let x = width / 2;
    for (rect, net, rail_y) in [(ptap, "VSS", 0), (ntap, "VDD", template.height)] {
        let room = rect.y1.min(template.height - template.rail_width / 2) - rect.y0.max(template.rail_width / 2);
        let pitch = dims.cnt + dims.cnt_space;
        let count = (room - 2 * dims.activ_over_cnt + dims.cnt_space) / pitch;
        let first = rect.y0.max(template.rail_width / 2) + dims.activ_over_cnt;
        let mut top = rail_y;
        let mut bottom = rail_y;
        for i in 0..count {
            let c = Rect::new(x - dims.cnt / 2, first + i * pitch, x + dims.cnt / 2, first + i * pitch + dims.cnt);
            top = top.max(c.y1 + dims.m1_endcap);
            bottom = bottom.min(c.y0 - dims.m1_endcap);
            shapes.add("cont_drw", c, None);
        }
        let half = dims.stack_width() / 2;
        shapes.add("metal1_drw", Rect::new(x - half, bottom, x + half, top), Some(net));
        shapes.add("metal1_pin", Rect::new(x - half, bottom, x + half, top), Some(net));
    }
}

/// Activ, gates, contact stacks and supply straps; returns the fixed Metal1 for routing.
fn draw_devices(shapes: &mut Shapes, devices: &Devices, width: i64, template: &Template) -> Result<Fixed, String> {
    let mut fixed = Fixed { metal1: Vec::new() };
    let h = template.height;
    let rail = template.rail_width / 2;
    fixed.metal1.push((Rect::new(0, -rail, width, rail), "VSS".into()));
    fixed.metal1.push((Rect::new(0, h - rail, width, h + rail), "VDD".into()));
    for (_, rect) in &devices.activ {
        shapes.add("activ_drw", *rect, None);
    }
    for gate in &devices.gates {
        shapes.add("gatpoly_drw", gate.rect, Some(&gate.net));
    }
    for d in &devices.diffusions {
        for c in &d.contacts {
            shapes.add("cont_drw", *c, None);
        }
        let Some(stack) = d.stack else { continue };
        shapes.add("metal1_drw", stack, Some(&d.net));
        fixed.metal1.push((stack, d.net.clone()));
        if let Some(channel) = route::channel_of_supply(&d.net) {
            if channel != d.channel {
                return Err(format!("{} reaches a {:?}-channel diffusion at x {} nm, away from its rail", d.net, d.channel, d.x));
            }
            let strap = match channel {
                Channel::N => Rect::new(stack.x0, 0, stack.x1, stack.y1),
                Channel::P => Rect::new(stack.x0, stack.y0, stack.x1, h),
            };
            shapes.add("metal1_drw", strap, Some(&d.net));
            shapes.add("metal1_pin", strap, Some(&d.net));
            fixed.metal1.push((strap, d.net.clone()));
        }
    }
    Ok(fixed)
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::place::{self, Placed};
    use crate::rules::tests::kit_rules;
    use crate::solver::tests::solver;
    use std::path::Path;

    pub struct Kit {
        pub template: Template,
        pub dims: Dims,
    }

    pub fn kit() -> Kit {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let template = Template::load(&root.join("template/ectal12t.toml")).unwrap();
        let dims = Dims::from_rules(&kit_rules()).unwrap();
        Kit { template, dims }
    }

    pub fn case(name: &str, description: &str) -> (Netlist, CellFile) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        let netlist = Netlist::load(&root.join(format!("{name}.cdl"))).unwrap();
        let cell = CellFile::load(&root.join(format!("{description}.toml"))).unwrap();
        (netlist, cell)
    }

    fn metal2_nets(built: &Built) -> Vec<String> {
        let mut nets: Vec<String> = built.shapes.on("metal2_drw").filter_map(|(_, n)| n.clone()).collect();
        nets.dedup();
        nets
    }

    #[test]
    fn crossing_nets_need_metal2() {
        // P runs from the lower left to the upper right and Q the other way, so Metal1 alone cannot join both
        let k = kit();
        let (netlist, cell) = case("route_cross", "route_cross");
        let fingers = place::fingers(&netlist, &k.template, &k.dims).unwrap();
        let finger = |gate: &str, channel: Channel| fingers.iter().find(|f| f.0 == channel && f.1.gate == gate).map(|f| f.1.clone());
        let column = |gate: &str| place::Column { gate: gate.into(), n: finger(gate, Channel::N), p: finger(gate, Channel::P) };
        let turned = |mut c: place::Column| {
            for f in c.n.iter_mut().chain(c.p.iter_mut()) {
                std::mem::swap(&mut f.left, &mut f.right);
            }
            c
        };
        let placement = Placement {
            placed: vec![
                Placed { column: turned(column("G")), x: 510 },
                Placed { column: column("H"), x: 1020 },
            ],
            width: 1920,
            width_without_pairs: 1920,
            solves: Vec::new(),
            nearest: None,
        };
        let built = finish(netlist, &cell, placement, &k.template, &k.dims, &solver("cross")).unwrap();
        let nets = metal2_nets(&built);
        assert!(nets.iter().any(|n| n == "P" || n == "Q"), "Metal2 carries {nets:?}");
        // and each pin keeps one landing with its Metal2 column free of other nets to an edge
        let (half, space, height) = (k.dims.m2_width / 2, k.dims.m2_space, k.template.height);
        let free = |net: &str, column: Rect| built.shapes.on("metal2_drw").all(|(r, n)| n.as_deref() == Some(net) || !crate::geom::too_close(r, &column, space));
        for pin in built.netlist.signal_ports() {
            let access = &built.routed.as_ref().unwrap().access;
            let escapes = access.iter().filter(|(net, _, _)| *net == pin).any(|&(_, x, y)| {
                free(&pin, Rect::new(x - half, y, x + half, height)) || free(&pin, Rect::new(x - half, 0, x + half, y))
            });
            assert!(escapes, "pin {pin} has no landing with a Metal2 way out among {access:?}");
        }
    }

    #[test]
    fn drawn_sensitive_pair_closer_than_the_spacing_fails_named() {
        // Y right of gate A and Z left of gate B, each side 0.405 um from its gate centre, so the gap is the gate distance less 0.81 um
        let k = kit();
        let (netlist, cell) = case("two_inverters", "two_inverters_sensitive");
        let fingers = place::fingers(&netlist, &k.template, &k.dims).unwrap();
        let column = |gate: &str, net: &str, right: bool| {
            let mut c = place::Column { gate: gate.into(), n: None, p: None };
            for (channel, f) in fingers.iter().filter(|f| f.1.gate == gate) {
                let mut f = f.clone();
                if (f.right == net) != right {
                    std::mem::swap(&mut f.left, &mut f.right);
                }
                match channel {
                    Channel::N => c.n = Some(f),
                    Channel::P => c.p = Some(f),
                }
            }
            c
        };
        let placement = |apart: i64| Placement {
            placed: vec![
                Placed { column: column("A", "Y", true), x: 600 },
                Placed { column: column("B", "Z", false), x: 600 + 810 + apart },
            ],
            width: 4320,
            width_without_pairs: 4320,
            solves: Vec::new(),
            nearest: None,
        };
        let Err(Unrouted::Failed(err)) = finish(netlist.clone(), &cell, placement(1995), &k.template, &k.dims, &solver("close")) else {
            panic!("a pair 1.995 um apart did not fail")
        };
        assert!(err.contains("Y and Z of pair Y Z stand 1.9950 um apart"), "{err}");
        let built = finish(netlist, &cell, placement(2000), &k.template, &k.dims, &solver("apart")).unwrap();
        assert_eq!(built.nearest.unwrap().nm, 2000.0);
    }

    #[test]
    fn nand2_routes_on_metal1_with_every_label() {
        let k = kit();
        let (netlist, cell) = case("nand2", "nand2");
        let built = build(netlist, &cell, &k.template, &k.dims, &solver("nand2")).unwrap();
        assert!(metal2_nets(&built).is_empty());
        let labels: Vec<&str> = built.shapes.labels.iter().map(|l| l.text.as_str()).collect();
        for pin in ["A", "B", "Y", "VDD", "VSS"] {
            assert!(labels.contains(&pin), "no label {pin}");
        }
        let lef = crate::writers::lef_text(&built, &k.template).unwrap();
        assert!(lef.lines().any(|l| l == "MACRO nand2"), "{lef}");
        assert!(!lef.contains("MACRO nand2 ;"), "{lef}");
    }

    /// Orders of two_inverters handed to a stand-in router that settles only where `settles`
    /// says, with the orders it saw as (sites, columns).
    fn retried(name: &str, settles: impl Fn(usize, i64) -> bool) -> (Result<Built, String>, Vec<(i64, String)>) {
        let k = kit();
        let (netlist, cell) = case("two_inverters", "two_inverters");
        // with no line to share, the rows order apart and many orders fit each width
        let cell = CellFile { shared_lines: Some(0), ..cell };
        let solver = solver(name);
        let (mut orders, first) = Orders::first(name, &netlist, &cell, &k.template, &k.dims, &solver).unwrap();
        let mut seen = Vec::new();
        let built = first_routed(name, &mut orders, first, &solver, |placement| {
            let sites = placement.width / k.template.site_width;
            let columns: Vec<String> = placement.placed.iter().map(|p| format!("{:?}@{}", p.column, p.x)).collect();
            seen.push((sites, columns.join(" ")));
            if !settles(seen.len(), sites) {
                return Err(Unrouted::Unsettled(format!("{name}: nets still clash")));
            }
            let width = placement.width;
            let shapes = Shapes::default();
            Ok(Built { name: name.into(), width, shapes, netlist: netlist.clone(), placement: Some(placement), routed: None, nearest: None, orders: 0, sides: Vec::new() })
        });
        (built, seen)
    }

    fn distinct(seen: &[(i64, String)]) {
        for (i, a) in seen.iter().enumerate() {
            assert!(seen[i + 1..].iter().all(|b| b != a), "order {a:?} asked twice");
        }
    }

    #[test]
    fn a_later_order_of_the_same_width_routes() {
        let (built, seen) = retried("retry_same", |attempt, _| attempt == 2);
        let built = built.unwrap();
        assert_eq!(built.orders, 2);
        assert_eq!(seen[0].0, seen[1].0);
        distinct(&seen);
    }

    #[test]
    fn an_order_one_site_wider_routes() {
        let least = retried("retry_least", |_, _| true).1[0].0;
        let (built, seen) = retried("retry_wider", |_, sites| sites > least);
        let built = built.unwrap();
        assert_eq!(built.width / 480, least + 1);
        assert_eq!(seen.iter().filter(|s| s.0 == least).count(), 2);
        assert_eq!(built.orders, 3);
        distinct(&seen);
    }

    #[test]
    fn no_order_that_routes_within_the_counts_fails_named() {
        let (built, seen) = retried("retry_never", |_, _| false);
        let Err(err) = built else { panic!("an order routed") };
        let least = seen[0].0;
        let counts = format!("routing did not settle on any of 4 orders, 2 at {least} sites and 2 at {} sites", least + 1);
        assert!(err.contains(&counts), "{err}");
        assert_eq!(seen.len(), 4);
        distinct(&seen);
    }

    #[test]
    fn other_routing_failures_are_not_retried() {
        let k = kit();
        let (netlist, cell) = case("two_inverters", "two_inverters");
        let solver = solver("retry_failed");
        let (mut orders, first) = Orders::first("retry_failed", &netlist, &cell, &k.template, &k.dims, &solver).unwrap();
        let mut calls = 0;
        let routed = first_routed("retry_failed", &mut orders, first, &solver, |_| {
            calls += 1;
            Err(Unrouted::Failed("retry_failed: pin A has no access point".into()))
        });
        let Err(err) = routed else { panic!("an order routed") };
        assert_eq!((calls, err.as_str()), (1, "retry_failed: pin A has no access point"));
    }
}
