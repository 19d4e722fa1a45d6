//! Routing of one cell.
//!
//! Candidate pieces cover Metal1 on the template's horizontal tracks and in vertical pieces at
//! every column, Metal2 track and jog position, Metal2 on the pin tracks and along the Metal1
//! tracks, Via1 where they cross, gate contacts, and poly joining neighbouring gates of one net.
//! The nets first negotiate: each takes its cheapest tree while pieces that clash with other
//! nets cost more, round after round, until no two nets clash. Each net's tree then starts the
//! search of its own CP-SAT decision model, a flow of one unit from its root terminal to every
//! other terminal and chosen pin access, over the pieces that no other net's metal excludes, and
//! its first answer is taken. Last,
//! gaps between shapes of one net below the layer's spacing are filled, and islands of metal
//! below the least area are lengthened.

use crate::devices::Devices;
use crate::dims::Dims;
use crate::geom::{too_close, union_area, Rect};
use crate::netlist::{Channel, Netlist};
use crate::solver::{Lit, Model, Solve, Solver};
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet};

/// Deterministic limit of the routing solve
pub const ROUTE_LIMIT: f64 = 2.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Poly,
    Cont,
    Metal1,
    Via1,
    Metal2,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Node {
    M1(usize, usize),
    M2(usize, usize),
    Terminal(usize),
    /// The far side of an access piece, for growing a tree
    Access(usize),
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Kind {
    Wire,
    /// A gate contact of gate line `usize`
    GatePad(usize),
    /// Poly between two gate lines of one net
    PolyJoin(usize, usize),
    /// A landing for the block router's Via1 on a pin
    Access,
    /// A landing with Metal2 kept free from it to the cell's top or bottom edge
    Escape,
}

impl Kind {
    fn is_access(&self) -> bool {
        matches!(self, Kind::Access | Kind::Escape)
    }
}

#[derive(Debug, Clone)]
struct Piece {
    kind: Kind,
    ends: Vec<Node>,
    /// Shapes that are drawn
    drawn: Vec<(Layer, Rect)>,
    /// Shapes that only keep other nets away
    reserved: Vec<(Layer, Rect)>,
    cost: i64,
    nets: Vec<String>,
}

/// Why a placed cell has no routing: the negotiation did not settle on its order, which another
/// order may cure, or anything else, which fails the cell.
#[derive(Debug)]
pub enum Unrouted {
    Unsettled(String),
    Failed(String),
}

impl From<String> for Unrouted {
    fn from(why: String) -> Unrouted {
        Unrouted::Failed(why)
    }
}

impl std::fmt::Display for Unrouted {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Unrouted::Unsettled(why) | Unrouted::Failed(why) => f.write_str(why),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Routed {
    pub shapes: Vec<(Layer, Rect, String)>,
    pub access: Vec<(String, i64, i64)>,
    pub solves: Vec<Solve>,
    /// Rounds of negotiation until no two nets clashed
    pub rounds: usize,
}

struct Terminal {
    net: String,
    /// M1 nodes that a contact stack covers
    nodes: Vec<(usize, usize)>,
    /// The gate line, for a gate
    gate: Option<usize>,
    x: i64,
}

impl Terminal {
    fn describe(&self) -> String {
        let what = if self.gate.is_some() { "gate" } else { "diffusion" };
        format!("the {what} at x {} nm", self.x)
    }
}

pub struct Fixed {
    pub metal1: Vec<(Rect, String)>,
}

/// Positions of the routing grid: Metal1 x positions, track ys and Metal2 tracks.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    m2: Vec<i64>,
    site: i64,
    height: i64,
}

impl Grid {
    fn new(devices: &Devices, width: i64, template: &Template, dims: &Dims) -> Grid {
        let m2 = template.m2_tracks(width);
        let mut xs: BTreeSet<i64> = devices.diffusions.iter().map(|d| d.x).collect();
        xs.extend(devices.gates.iter().map(|g| g.x));
        xs.extend(m2.iter().copied());
        // jogs in wide gaps, one Metal1 pitch apart
        let pitch = dims.stack_width() + dims.m1_space;
        let known: Vec<i64> = xs.iter().copied().collect();
        for pair in known.windows(2) {
            let gaps = (pair[1] - pair[0]) / pitch;
            for i in 1..gaps {
                let x = pair[0] + (pair[1] - pair[0]) * i / gaps;
                xs.insert(x / dims.grid * dims.grid);
            }
        }
        Grid { xs: xs.into_iter().collect(), ys: template.m1_tracks.clone(), m2, site: template.site_width, height: template.height }
    }

    fn x(&self, x: i64) -> usize {
        self.xs.binary_search(&x).unwrap()
    }
}

fn spacing(dims: &Dims, layer: Layer) -> i64 {
    match layer {
        Layer::Poly => dims.poly_space,
        Layer::Cont => dims.cnt_space,
        Layer::Metal1 => dims.m1_space,
        Layer::Via1 => dims.via_space,
        Layer::Metal2 => dims.m2_space,
    }
}

fn layer_width(dims: &Dims, layer: Layer) -> i64 {
    match layer {
        Layer::Poly => dims.poly_width,
        Layer::Cont => dims.cnt,
        Layer::Metal1 => dims.m1_width,
        Layer::Via1 => dims.via,
        Layer::Metal2 => dims.m2_width,
    }
}

fn clash(a: &[(Layer, Rect)], b: &[(Layer, Rect)], dims: &Dims) -> bool {
    a.iter().any(|(la, ra)| b.iter().any(|(lb, rb)| la == lb && too_close(ra, rb, spacing(dims, *la))))
}

#[allow(clippy::too_many_arguments)]
pub fn route(
    name: &str,
    netlist: &Netlist,
    devices: &Devices,
    fixed: &Fixed,
    width: i64,
    template: &Template,
    dims: &Dims,
    solver: &Solver,
) -> Result<Routed, Unrouted> {
    let grid = Grid::new(devices, width, template, dims);
    let terminals = terminals(name, devices, &grid)?;
    let ports = netlist.signal_ports();
    let mut nets: BTreeSet<String> = terminals.iter().map(|t| t.net.clone()).collect();
    nets.extend(ports.iter().cloned());
    let pieces = candidates(name, devices, fixed, &grid, &terminals, &nets.iter().cloned().collect::<Vec<_>>(), &ports, width, dims)?;
    let shapes: Vec<Vec<(Layer, Rect)>> =
        pieces.iter().map(|p| p.drawn.iter().chain(p.reserved.iter()).copied().collect()).collect();
    let bounds: Vec<Rect> = shapes.iter().map(|s| bound(s)).collect();
    let reach = [Layer::Poly, Layer::Cont, Layer::Metal1, Layer::Via1, Layer::Metal2].iter().map(|&l| spacing(dims, l)).max().unwrap();

    // pieces that no two nets may share
    let mut order: Vec<usize> = (0..pieces.len()).collect();
    order.sort_by_key(|&e| bounds[e].x0);
    let mut clashes: Vec<Vec<usize>> = vec![Vec::new(); pieces.len()];
    for (i, &a) in order.iter().enumerate() {
        for &b in &order[i + 1..] {
            if bounds[b].x0 > bounds[a].x1 + reach {
                break;
            }
            if bounds[a].gap(&bounds[b]) < reach as f64 && clash(&shapes[a], &shapes[b], dims) {
                clashes[a].push(b);
                clashes[b].push(a);
            }
        }
    }

    let apart = same_net_contacts(&pieces, dims);

    // Every net takes its cheapest tree while the others' metal only costs more, and pieces that
    // stay contested get dearer, until no two nets clash (negotiated congestion).
    let nets: Vec<String> = nets.into_iter().collect();
    let mut trees: Vec<Vec<usize>> = vec![Vec::new(); nets.len()];
    let mut owners: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); pieces.len()];
    let mut history = vec![0i64; pieces.len()];
    let mut pressure = 1;
    let mut settled = false;
    let mut rounds = 0;
    let mut left: BTreeSet<&str> = BTreeSet::new();
    let mut left_pieces = 0;
    for _ in 0..NEGOTIATIONS {
        rounds += 1;
        for (n, net) in nets.iter().enumerate() {
            for &e in &trees[n] {
                owners[e].remove(&n);
            }
            let open: Vec<bool> = pieces.iter().map(|p| p.nets.contains(net)).collect();
            let cost = |e: usize| {
                let others = std::iter::once(e).chain(clashes[e].iter().copied()).filter(|&c| owners[c].iter().any(|&o| o != n)).count() as i64;
                (pieces[e].cost + history[e] + 1).saturating_mul(1 + pressure * others).min(PRICIEST)
            };
            trees[n] = grow(net, &pieces, &open, &terminals, &ports, &cost).map_err(|why| format!("{name}: {why}"))?;
            for &e in &trees[n] {
                owners[e].insert(n);
            }
        }
        let contested: Vec<usize> = (0..pieces.len())
            .filter(|&e| !owners[e].is_empty() && clashes[e].iter().any(|&c| owners[c].iter().any(|o| !owners[e].contains(o))))
            .collect();
        if contested.is_empty() {
            settled = true;
            break;
        }
        left_pieces = contested.len();
        left = contested.iter().flat_map(|&e| owners[e].iter().map(|&o| nets[o].as_str())).collect();
        // a contested piece costs at least one Metal1 pitch of wire more each round
        for e in contested {
            history[e] += pieces[e].cost.max((dims.stack_width() + dims.m1_space) / dims.grid);
        }
        pressure = (pressure * 3 / 2 + 1).min(MOST_PRESSURE);
    }
    if !settled {
        let left: Vec<&str> = left.into_iter().collect();
        return Err(Unrouted::Unsettled(format!(
            "{name}: nets still clash after {NEGOTIATIONS} rounds of routing, {left_pieces} pieces of {} contested",
            left.join(" ")
        )));
    }

    // Each net's tree then starts the search of its own model, among the pieces left to it.
    let mut solves = Vec::new();
    let mut taken: Vec<(usize, String)> = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        let others: BTreeSet<usize> = (0..nets.len()).filter(|&o| o != n).flat_map(|o| trees[o].iter().copied()).collect();
        let open: Vec<bool> = (0..pieces.len())
            .map(|e| pieces[e].nets.contains(net) && !others.contains(&e) && !clashes[e].iter().any(|c| others.contains(c)))
            .collect();
        let (mut m, var, edges) = model(name, net, &pieces, &open, &apart, &terminals, &ports)?;
        let mine: Vec<usize> = (0..terminals.len()).filter(|&t| &terminals[t].net == net).collect();
        let mut demands: BTreeMap<Node, i64> = mine[1..].iter().map(|&t| (Node::Terminal(t), 1)).collect();
        for &e in trees[n].iter().filter(|&&e| pieces[e].kind.is_access()) {
            *demands.entry(pieces[e].ends[0]).or_insert(0) += 1;
        }
        hint_tree(&mut m, &var, &edges, &trees[n], Node::Terminal(mine[0]), &demands);
        // The negotiation's trees may hold two contacts of one net too close; only the model keeps them apart.
        let reply = solver.solve(&m, ROUTE_LIMIT, &["OPTIMAL", "FEASIBLE", "INFEASIBLE"])?;
        if reply.status == "INFEASIBLE" {
            return Err(Unrouted::Unsettled(format!("{name}: {net} has no routing with its gate contacts Cnt.b apart among the pieces left to it")));
        }
        solves.push(reply.record(&m.name, "route"));
        trees[n] = var.iter().filter(|(_, &v)| reply.value(v) != 0).map(|(&e, _)| e).collect();
        taken.extend(trees[n].iter().map(|&e| (e, net.clone())));
    }
    let (mut shapes, access) = decode(&pieces, &taken);
    let mut drawn: Vec<(Layer, Rect, String)> = fixed.metal1.iter().map(|(r, n)| (Layer::Metal1, *r, n.clone())).collect();
    drawn.extend(devices.gates.iter().map(|g| (Layer::Poly, g.rect, g.net.clone())));
    // A gap that no fill can close leaves this order's routing unfinished, which another order may cure.
    let activ: Vec<Rect> = devices.activ.iter().map(|(_, a)| *a).collect();
    let bridges = bridges(&shapes, &drawn, &activ, dims).map_err(|why| Unrouted::Unsettled(format!("{name}: {why}")))?;
    shapes.extend(bridges);
    widen(&mut shapes, &drawn, width, dims).map_err(|why| Unrouted::Unsettled(format!("{name}: {why}")))?;
    shapes.sort();
    Ok(Routed { shapes, access, solves, rounds })
}

/// For each gate pad, the pads of other gates of its net whose contacts stand closer than Cnt.b.
/// Pads that share one contact are merged and stay allowed together.
fn same_net_contacts(pieces: &[Piece], dims: &Dims) -> Vec<Vec<usize>> {
    let contact = |e: usize| match pieces[e].kind {
        Kind::GatePad(g) => pieces[e].drawn.iter().find(|(layer, _)| *layer == Layer::Cont).map(|&(_, r)| (g, r)),
        _ => None,
    };
    let pads: Vec<(usize, usize, Rect)> = (0..pieces.len()).filter_map(|e| contact(e).map(|(g, r)| (e, g, r))).collect();
    let mut apart = vec![Vec::new(); pieces.len()];
    for (i, &(e, g, r)) in pads.iter().enumerate() {
        for &(f, h, q) in &pads[i + 1..] {
            if g != h && r != q && pieces[e].nets == pieces[f].nets && too_close(&r, &q, dims.cnt_space) {
                apart[e].push(f);
                apart[f].push(e);
            }
        }
    }
    apart
}

/// Fill between two shapes of one net that face each other closer than their layer's spacing,
/// which the kit's space and notch rules flag although the net is one. The pieces keep other
/// nets away but not their own, so a tree that leaves and comes back leaves such gaps.
fn bridges(routed: &[(Layer, Rect, String)], fixed: &[(Layer, Rect, String)], activ: &[Rect], dims: &Dims) -> Result<Vec<(Layer, Rect, String)>, String> {
    let all: Vec<&(Layer, Rect, String)> = routed.iter().chain(fixed.iter()).collect();
    let mut out = Vec::new();
    for (i, &(layer, a, ref net)) in all.iter().copied().enumerate() {
        if !matches!(layer, Layer::Poly | Layer::Metal1 | Layer::Metal2) {
            continue;
        }
        let space = spacing(dims, layer);
        for &(other_layer, b, ref other_net) in all[i + 1..].iter().copied() {
            if other_layer != layer || other_net != net || a.touches(&b) || a.gap(&b) >= space as f64 {
                continue;
            }
            let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
            let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
            let least = layer_width(dims, layer);
            let fills: Vec<Vec<Rect>> = if x0 < x1 {
                straight_fills(&a, &b, least, dims)
            } else if y0 < y1 {
                straight_fills(&a.transposed(), &b.transposed(), least, dims)
                    .into_iter()
                    .map(|fill| fill.iter().map(Rect::transposed).collect())
                    .collect()
            } else {
                corner_fills(&a, &b, least, dims)
            };
            // poly that reached Activ would widen or add a gate
            let clear = |fill: &Vec<Rect>| {
                fill.iter().all(|f| {
                    all.iter().all(|o| o.0 != layer || &o.2 == net || !too_close(f, &o.1, space))
                        && (layer != Layer::Poly || activ.iter().all(|a| !too_close(f, a, dims.poly_to_activ)))
                })
            };
            let Some(fill) = fills.into_iter().find(clear) else {
                return Err(format!("{net} leaves a gap on {layer:?} between x {x1} and {x0} nm, y {y1} and {y0} nm, too near another net or Activ to fill"));
            };
            out.extend(fill.into_iter().map(|f| (layer, f, net.clone())));
        }
    }
    Ok(out)
}

/// Ways to join two rectangles that face each other across a gap in y, least added area first.
/// A fill narrower than the layer's least width (M1.a) would be a neck of its own, so a narrow
/// overlap takes a fill of the least width, and a shape that ends inside such a fill is carried
/// on to the fill's end over the least width beside the gap.
fn straight_fills(a: &Rect, b: &Rect, least: i64, dims: &Dims) -> Vec<Vec<Rect>> {
    let (lower, upper) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
    let (x0, x1) = (lower.x0.max(upper.x0), lower.x1.min(upper.x1));
    if x1 - x0 >= least {
        return vec![vec![Rect::new(x0, lower.y1, x1, upper.y0)]];
    }
    let (left, right) = (lower.x0.min(upper.x0), lower.x1.max(upper.x1));
    let mut fills: Vec<(i64, Vec<Rect>)> = Vec::new();
    let mut start = (x1 - least).max(left);
    while start <= x0 && start + least <= right {
        let end = start + least;
        let mut fill = vec![Rect::new(start, lower.y1, end, upper.y0)];
        for (shape, below) in [(lower, true), (upper, false)] {
            let (y0, y1) = if below { ((shape.y1 - least).max(shape.y0), shape.y1) } else { (shape.y0, (shape.y0 + least).min(shape.y1)) };
            if start < shape.x0 {
                fill.push(Rect::new(start, y0, shape.x0, y1));
            }
            if shape.x1 < end {
                fill.push(Rect::new(shape.x1, y0, end, y1));
            }
        }
        let mut with: Vec<Rect> = fill.clone();
        with.extend([*lower, *upper]);
        fills.push((union_area(&with), fill));
        start += dims.grid;
    }
    fills.sort_by_key(|(area, fill)| (*area, fill[0].x0));
    fills.into_iter().map(|(_, fill)| fill).collect()
}

/// Ways to join two rectangles that face each other across a corner: a square over both
/// corners, or an L of two arms of the layer's width along either of them.
fn corner_fills(a: &Rect, b: &Rect, width: i64, dims: &Dims) -> Vec<Vec<Rect>> {
    let (left, right) = if a.x1 < b.x0 { (a, b) } else { (b, a) };
    let (lx, rx) = (left.x1, right.x0);
    let up = left.y1 < right.y0;
    let (ly, ry) = if up { (left.y1, right.y0) } else { (left.y0, right.y1) };
    let (dx, dy) = (rx - lx, (ry - ly).abs());
    let t = dims.up(((width - dx.min(dy) + 1) / 2).max(dims.grid));
    let g = dims.grid;
    // signed steps towards the right rectangle in y
    let s = if up { 1 } else { -1 };
    vec![
        vec![Rect::new(lx - t, ly - s * t, rx + t, ry + s * t)],
        vec![Rect::new(lx - width, ly - s * g, lx, ry + s * width), Rect::new(lx - width, ry, rx + g, ry + s * width)],
        vec![Rect::new(lx - g, ly - s * width, rx + width, ly), Rect::new(rx, ly - s * width, rx + width, ry + s * g)],
    ]
}

/// Grow the longest routed rectangle of an island of Metal1 or Metal2 that falls short of the
/// layer's least area (M1.d, M2.d), by the least area that keeps clear of other nets. An island
/// is measured with the contact stacks and rails that it touches, and grows by whole grid steps
/// at each end so that its edges stay on the grid.
fn widen(routed: &mut [(Layer, Rect, String)], fixed: &[(Layer, Rect, String)], width: i64, dims: &Dims) -> Result<(), String> {
    for (layer, least) in [(Layer::Metal1, dims.m1_area), (Layer::Metal2, dims.m2_area)] {
        let space = spacing(dims, layer);
        let mine: Vec<usize> = (0..routed.len()).filter(|&i| routed[i].0 == layer).collect();
        let mut all: Vec<(Rect, String, Option<usize>)> = mine.iter().map(|&i| (routed[i].1, routed[i].2.clone(), Some(i))).collect();
        all.extend(fixed.iter().filter(|s| s.0 == layer).map(|s| (s.1, s.2.clone(), None)));
        // islands of touching shapes of one net
        let mut island: Vec<usize> = (0..all.len()).collect();
        fn root(island: &mut [usize], k: usize) -> usize {
            let mut r = k;
            while island[r] != r {
                r = island[r];
            }
            island[k] = r;
            r
        }
        for a in 0..all.len() {
            for b in a + 1..all.len() {
                if all[a].1 == all[b].1 && all[a].0.touches(&all[b].0) {
                    let (x, y) = (root(&mut island, a), root(&mut island, b));
                    island[x] = y;
                }
            }
        }
        let mut members: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for k in 0..all.len() {
            let r = root(&mut island, k);
            members.entry(r).or_default().push(k);
        }
        for group in members.values() {
            let rects: Vec<Rect> = group.iter().map(|&k| all[k].0).collect();
            let area = union_area(&rects);
            let routed_members = group.iter().filter(|&&k| all[k].2.is_some());
            let Some(&longest) = routed_members.max_by_key(|&&k| (all[k].0.width().max(all[k].0.height()), all[k].0.x0, all[k].0.y0)) else {
                continue;
            };
            if area >= least {
                continue;
            }
            let (rect, net) = (all[longest].0, all[longest].1.clone());
            let along_x = rect.width() >= rect.height();
            let thickness = rect.width().min(rect.height());
            let fits = |r: &Rect| {
                r.x0 >= space / 2 && r.x1 <= width - space / 2 && all.iter().all(|o| o.1 == net || !too_close(r, &o.0, space))
            };
            let large = |r: &Rect| {
                let mut grown: Vec<Rect> = group.iter().filter(|&&k| k != longest).map(|&k| all[k].0).collect();
                grown.push(*r);
                union_area(&grown) >= least
            };
            // the least added length along the rectangle and across it, split between its ends as room allows
            let steps = least / thickness / dims.grid + 1;
            let mut longer: Option<Rect> = None;
            let g = dims.grid;
            let splits = |n: i64| [(n, 0), (0, n), (n / 2, n - n / 2), (n - n / 2, n / 2)].map(|(one, other)| (one * g, other * g));
            for along in 0..=steps {
                for across in 0..=steps {
                    for (start, end) in splits(along) {
                        for (below, above) in splits(across) {
                            let grown = if along_x {
                                Rect::new(rect.x0 - start, rect.y0 - below, rect.x1 + end, rect.y1 + above)
                            } else {
                                Rect::new(rect.x0 - below, rect.y0 - start, rect.x1 + above, rect.y1 + end)
                            };
                            let smaller = longer.is_none_or(|best| grown.width() * grown.height() < best.width() * best.height());
                            if smaller && large(&grown) && fits(&grown) {
                                longer = Some(grown);
                            }
                        }
                    }
                }
            }
            let longer = longer.ok_or_else(|| {
                format!("{net} has {area} nm2 of {layer:?} at x {} nm, y {} nm, below its least area, with no room to lengthen it", rect.x0, rect.y0)
            })?;
            let index = all[longest].2.unwrap();
            routed[index].1 = longer;
            all[longest].0 = longer;
        }
    }
    Ok(())
}

/// Rounds of negotiation before the routing gives up
const NEGOTIATIONS: usize = 400;

/// Dearest price of a piece while negotiating, far below where path costs could overflow
const PRICIEST: i64 = 1 << 40;

/// Most that each other net on a piece multiplies its price by; past this the history decides
const MOST_PRESSURE: i64 = 64;

fn bound(shapes: &[(Layer, Rect)]) -> Rect {
    let empty = Rect { x0: i64::MAX / 4, y0: i64::MAX / 4, x1: i64::MIN / 4, y1: i64::MIN / 4 };
    shapes.iter().fold(empty, |b, (_, r)| Rect {
        x0: b.x0.min(r.x0),
        y0: b.y0.min(r.y0),
        x1: b.x1.max(r.x1),
        y1: b.y1.max(r.y1),
    })
}

/// Contact stacks of routed nets, and every gate line.
fn terminals(name: &str, devices: &Devices, grid: &Grid) -> Result<Vec<Terminal>, String> {
    let mut out = Vec::new();
    for d in &devices.diffusions {
        let Some(stack) = d.stack else { continue };
        if Netlist::is_supply(&d.net) {
            continue;
        }
        let nodes = grid
            .ys
            .iter()
            .enumerate()
            .filter(|(_, &y)| stack.y0 <= y && y <= stack.y1)
            .map(|(k, _)| (grid.x(d.x), k))
            .collect();
        out.push(Terminal { net: d.net.clone(), nodes, gate: None, x: d.x });
    }
    for (g, line) in devices.gates.iter().enumerate() {
        if Netlist::is_supply(&line.net) {
            return Err(format!("{name}: gate tied to {} is not supported", line.net));
        }
        out.push(Terminal { net: line.net.clone(), nodes: Vec::new(), gate: Some(g), x: line.x });
    }
    Ok(out)
}

/// Every piece that some net may use, each with the nets that may use it.
#[allow(clippy::too_many_arguments)]
fn candidates(
    name: &str,
    devices: &Devices,
    fixed: &Fixed,
    grid: &Grid,
    terminals: &[Terminal],
    nets: &[String],
    ports: &[String],
    width: i64,
    dims: &Dims,
) -> Result<Vec<Piece>, String> {
    let wire = template_wire(dims);
    let (xs, ys) = (&grid.xs, &grid.ys);
    let stack_half = dims.stack_width() / 2;
    let via_m1 = (dims.via + 2 * dims.via_endcap, dims.via + 2 * dims.m1_over_via.max((wire - dims.via) / 2));
    let via_m2 = ((dims.via + 2 * dims.m2_over_via).max(dims.m2_width), dims.via + 2 * dims.via_endcap);
    let m2_end = dims.via / 2 + dims.via_endcap;
    let mut pieces: Vec<Piece> = Vec::new();
    let everyone = nets.to_vec();
    let wire_piece = |ends: Vec<Node>, drawn: Vec<(Layer, Rect)>, cost: i64| Piece {
        kind: Kind::Wire,
        ends,
        drawn,
        reserved: vec![],
        cost,
        nets: everyone.clone(),
    };

    // Metal1 along the tracks and across them
    for (k, &y) in ys.iter().enumerate() {
        for pair in xs.windows(2) {
            let rect = Rect::new(pair[0] - wire / 2, y - wire / 2, pair[1] + wire / 2, y + wire / 2);
            let ends = vec![Node::M1(grid.x(pair[0]), k), Node::M1(grid.x(pair[1]), k)];
            pieces.push(wire_piece(ends, vec![(Layer::Metal1, rect)], (pair[1] - pair[0]) / dims.grid + 1));
        }
    }
    for &x in xs {
        for k in 0..ys.len().saturating_sub(1) {
            let rect = Rect::new(x - stack_half, ys[k] - wire / 2, x + stack_half, ys[k + 1] + wire / 2);
            let ends = vec![Node::M1(grid.x(x), k), Node::M1(grid.x(x), k + 1)];
            pieces.push(wire_piece(ends, vec![(Layer::Metal1, rect)], (ys[k + 1] - ys[k]) / dims.grid));
        }
    }
    // Metal2 on the pin tracks, and Via1 where they cross Metal1
    for (t, &x) in grid.m2.iter().enumerate() {
        for k in 0..ys.len().saturating_sub(1) {
            let rect = Rect::new(x - dims.m2_width / 2, ys[k] - m2_end, x + dims.m2_width / 2, ys[k + 1] + m2_end);
            let ends = vec![Node::M2(t, k), Node::M2(t, k + 1)];
            pieces.push(wire_piece(ends, vec![(Layer::Metal2, rect)], 4 * (ys[k + 1] - ys[k]) / dims.grid));
        }
        // the Metal2 endcap lies along the track or across it, whichever way the Metal2 runs on
        for (k, &y) in ys.iter().enumerate() {
            for landing in [via_m2, (via_m2.1, via_m2.0)] {
                let drawn = vec![
                    (Layer::Via1, Rect::centred(x, y, dims.via, dims.via)),
                    (Layer::Metal1, Rect::centred(x, y, via_m1.0, via_m1.1)),
                    (Layer::Metal2, Rect::centred(x, y, landing.0, landing.1)),
                ];
                pieces.push(wire_piece(vec![Node::M1(grid.x(x), k), Node::M2(t, k)], drawn, 200));
            }
        }
    }
    // Metal2 between the pin tracks, dearer than Metal1 because it covers the block router's layer
    for (k, &y) in ys.iter().enumerate() {
        for t in 0..grid.m2.len().saturating_sub(1) {
            let (x0, x1) = (grid.m2[t], grid.m2[t + 1]);
            // stop short of the cell side, where the landing across the track holds the via
            let (left, right) = ((x0 - m2_end).max(dims.m2_space / 2), (x1 + m2_end).min(width - dims.m2_space / 2));
            let rect = Rect::new(left, y - dims.m2_width / 2, right, y + dims.m2_width / 2);
            pieces.push(wire_piece(vec![Node::M2(t, k), Node::M2(t + 1, k)], vec![(Layer::Metal2, rect)], 4 * (x1 - x0) / dims.grid));
        }
    }
    gate_pads(&mut pieces, devices, grid, width, dims);
    poly_joins(&mut pieces, devices, grid, dims);
    // pin access points
    // OpenROAD's router finds no access to a pin whose vias are boxed in by the cell's own Metal2,
    // so a pin also needs one landing with Metal2 kept free to the cell's top or bottom edge.
    for &x in &grid.m2 {
        for (k, &y) in ys.iter().enumerate() {
            let half = dims.m2_width / 2;
            let ways = [None, Some(Rect::new(x - half, y, x + half, grid.height)), Some(Rect::new(x - half, 0, x + half, y))];
            for way in ways {
                let mut reserved = vec![
                    (Layer::Via1, Rect::centred(x, y, dims.via, dims.via)),
                    (Layer::Metal2, Rect::centred(x, y, via_m2.0, via_m2.1)),
                ];
                reserved.extend(way.map(|r| (Layer::Metal2, r)));
                pieces.push(Piece {
                    kind: if way.is_some() { Kind::Escape } else { Kind::Access },
                    ends: vec![Node::M1(grid.x(x), k)],
                    drawn: vec![(Layer::Metal1, Rect::centred(x, y, via_m1.0, via_m1.1))],
                    reserved,
                    cost: 1,
                    nets: ports.to_vec(),
                });
            }
        }
    }

    // Keep pieces off fixed metal of other nets, and each net near its own terminals. A net
    // may wander two sites past its outermost terminals, ports to every access point.
    let reach = 2 * grid.site;
    let mut window: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for t in terminals {
        let x = t.x;
        let w = window.entry(&t.net).or_insert((x, x));
        *w = (w.0.min(x), w.1.max(x));
    }
    for piece in pieces.iter_mut() {
        let shapes: Vec<(Layer, Rect)> = piece.drawn.iter().chain(piece.reserved.iter()).copied().collect();
        let (lo, hi) = shapes.iter().fold((i64::MAX, i64::MIN), |(lo, hi), (_, r)| (lo.min(r.x0), hi.max(r.x1)));
        // a mirrored neighbour's metal meets ours at the cell side
        let inside = shapes.iter().all(|(layer, r)| {
            let half = spacing(dims, *layer) / 2;
            matches!(layer, Layer::Cont | Layer::Poly) || (r.x0 >= half && r.x1 <= width - half)
        });
        if !inside {
            piece.nets.clear();
        }
        piece.nets.retain(|net| {
            let near = ports.contains(net)
                || window.get(net.as_str()).is_some_and(|&(a, b)| hi >= a - reach && lo <= b + reach);
            near && fixed.metal1.iter().all(|(rect, owner)| owner == net || !clash(&shapes, &[(Layer::Metal1, *rect)], dims))
        });
    }
    pieces.retain(|p| !p.nets.is_empty());
    for (g, line) in devices.gates.iter().enumerate() {
        let reached = pieces.iter().any(|p| match p.kind {
            Kind::GatePad(h) => h == g,
            Kind::PolyJoin(a, b) => a == g || b == g,
            _ => false,
        });
        if !reached {
            return Err(format!("{name}: gate {} at x {} nm has no legal contact position", line.net, line.x));
        }
    }
    Ok(pieces)
}

/// A contact on a poly pad at a track, over the gate line or beside it.
fn gate_pads(pieces: &mut Vec<Piece>, devices: &Devices, grid: &Grid, width: i64, dims: &Dims) {
    let wire = template_wire(dims);
    let poly_pad = dims.poly_pad();
    let m1_pad = (dims.cnt + 2 * dims.m1_endcap, wire.max(dims.cnt + 2 * dims.m1_over_cnt));
    for (g, line) in devices.gates.iter().enumerate() {
        let offset = dims.contact_offset(line.half);
        for (shift, cost) in [(0, 0), (-offset, 20), (offset, 20)] {
            let x = line.x + shift;
            if x - poly_pad / 2 < dims.poly_space / 2 || x + poly_pad / 2 > width - dims.poly_space / 2 {
                continue;
            }
            if grid.xs.binary_search(&x).is_err() {
                continue;
            }
            for (k, &y) in grid.ys.iter().enumerate() {
                let pad = Rect::centred(x, y, poly_pad, poly_pad);
                let mut poly = vec![pad];
                if shift != 0 {
                    poly.push(Rect::new(line.x - line.half, y - poly_pad / 2, x, y + poly_pad / 2));
                }
                poly.extend(reach_line(line, y, poly_pad / 2));
                let contact = Rect::centred(x, y, dims.cnt, dims.cnt);
                if !poly_fits(&poly, &[g], devices, dims) || !devices.activ.iter().all(|(_, a)| !too_close(&contact, a, dims.poly_cnt_to_activ)) {
                    continue;
                }
                let contact_clear =
                    devices.diffusions.iter().flat_map(|d| d.contacts.iter()).all(|c| !too_close(c, &contact, dims.cnt_space));
                if !contact_clear {
                    continue;
                }
                let mut drawn: Vec<(Layer, Rect)> = poly.into_iter().map(|r| (Layer::Poly, r)).collect();
                drawn.push((Layer::Cont, contact));
                drawn.push((Layer::Metal1, Rect::centred(x, y, m1_pad.0, m1_pad.1)));
                pieces.push(Piece {
                    kind: Kind::GatePad(g),
                    ends: vec![Node::M1(grid.x(x), k)],
                    drawn,
                    reserved: vec![],
                    cost,
                    nets: vec![line.net.clone()],
                });
            }
        }
    }
}

/// Poly at a track between two gate lines of one net that are neighbours in x. A longer join
/// would bar the contacts of every gate that it passes.
fn poly_joins(pieces: &mut Vec<Piece>, devices: &Devices, grid: &Grid, dims: &Dims) {
    let lines = &devices.gates;
    for a in 0..lines.len() {
        for b in 0..lines.len() {
            let (la, lb) = (&lines[a], &lines[b]);
            if la.net != lb.net || la.x >= lb.x || lines.iter().any(|l| la.x < l.x && l.x < lb.x) {
                continue;
            }
            let half = la.half.min(lb.half);
            for &y in &grid.ys {
                let mut poly = vec![Rect::new(la.x - la.half, y - half, lb.x + lb.half, y + half)];
                poly.extend(reach_line(la, y, half));
                poly.extend(reach_line(lb, y, half));
                if !poly_fits(&poly, &[a, b], devices, dims) {
                    continue;
                }
                let contacts_clear = devices
                    .diffusions
                    .iter()
                    .flat_map(|d| d.contacts.iter())
                    .all(|c| poly.iter().all(|p| !too_close(c, p, dims.cnt_to_gate)));
                if !contacts_clear {
                    continue;
                }
                pieces.push(Piece {
                    kind: Kind::PolyJoin(a, b),
                    ends: Vec::new(),
                    drawn: poly.into_iter().map(|r| (Layer::Poly, r)).collect(),
                    reserved: vec![],
                    cost: (lb.x - la.x) / dims.grid / 2 + 10,
                    nets: vec![la.net.clone()],
                });
            }
        }
    }
}

/// Poly from the end of a gate line to a piece of half height `half` at y.
fn reach_line(line: &crate::devices::GateLine, y: i64, half: i64) -> Vec<Rect> {
    let mut out = Vec::new();
    if y + half > line.rect.y1 {
        out.push(Rect::new(line.x - line.half, line.rect.y1, line.x + line.half, y + half));
    }
    if y - half < line.rect.y0 {
        out.push(Rect::new(line.x - line.half, y - half, line.x + line.half, line.rect.y0));
    }
    out
}

/// Poly clear of every Activ and of the gate lines other than `own`.
fn poly_fits(poly: &[Rect], own: &[usize], devices: &Devices, dims: &Dims) -> bool {
    let activ = devices.activ.iter().all(|(_, a)| poly.iter().all(|p| !too_close(p, a, dims.poly_to_activ)));
    let lines = devices
        .gates
        .iter()
        .enumerate()
        .all(|(h, other)| own.contains(&h) || poly.iter().all(|p| !too_close(p, &other.rect, dims.poly_space)));
    activ && lines
}

/// The model of one net over its open pieces: a flow of one unit from its root terminal to each
/// other terminal and each chosen access point, at least two access points for a pin, at most
/// one contact a gate, same-net contacts Cnt.b apart, and the least cost.
fn model(
    name: &str,
    net: &str,
    pieces: &[Piece],
    open: &[bool],
    apart: &[Vec<usize>],
    terminals: &[Terminal],
    ports: &[String],
) -> Result<(Model, BTreeMap<usize, usize>, Vec<Edge>), String> {
    let mut m = Model::new(&format!("{name}.route_{net}"));
    let var: BTreeMap<usize, usize> = (0..pieces.len()).filter(|&e| open[e]).map(|e| (e, m.bool(&format!("p{e}")))).collect();
    let mine: Vec<usize> = (0..terminals.len()).filter(|&t| terminals[t].net == net).collect();
    if mine.is_empty() {
        return Err(format!("{name}: net {net} has no terminal"));
    }
    let access: Vec<usize> = var.keys().copied().filter(|&e| pieces[e].kind.is_access()).collect();
    let is_port = ports.iter().any(|p| p == net);
    if is_port {
        let lits: Vec<(usize, i64)> = access.iter().map(|e| (var[e], 1)).collect();
        if lits.len() < 2 {
            return Err(format!("{name}: pin {net} has fewer than two possible access points"));
        }
        m.linear(&lits, 2, lits.len() as i64, &[]);
        let escapes: Vec<(usize, i64)> = access.iter().filter(|&&e| pieces[e].kind == Kind::Escape).map(|e| (var[e], 1)).collect();
        if escapes.is_empty() {
            return Err(format!("{name}: pin {net} has no access point with a Metal2 way out"));
        }
        m.linear(&escapes, 1, escapes.len() as i64, &[]);
        // one landing a place
        let mut places: BTreeMap<Node, Vec<Lit>> = BTreeMap::new();
        for &e in &access {
            places.entry(pieces[e].ends[0]).or_default().push(Lit::Pos(var[&e]));
        }
        for lits in places.values().filter(|l| l.len() > 1) {
            m.at_most_one(lits);
        }
    } else {
        for e in &access {
            m.clause(&[Lit::Neg(var[e])]);
        }
    }
    let mut pads: BTreeMap<usize, Vec<Lit>> = BTreeMap::new();
    for (&e, &v) in &var {
        if let Kind::GatePad(g) = pieces[e].kind {
            pads.entry(g).or_default().push(Lit::Pos(v));
        }
    }
    for lits in pads.values().filter(|l| l.len() > 1) {
        m.at_most_one(lits);
    }
    for (&e, &v) in &var {
        for f in apart[e].iter().filter(|&&f| f > e) {
            if let Some(&w) = var.get(f) {
                m.clause(&[Lit::Neg(v), Lit::Neg(w)]);
            }
        }
    }

    let gate_terminal = |g: usize| mine.iter().copied().find(|&t| terminals[t].gate == Some(g)).unwrap();
    let capacity = (mine.len() + if is_port { access.len() } else { 0 }) as i64;
    // edges with a flow variable each way, bounded by the piece's use
    let mut flows_at: BTreeMap<Node, Vec<(usize, i64)>> = BTreeMap::new();
    let mut edges: Vec<Edge> = Vec::new();
    let mut edge = |m: &mut Model, a: Node, b: Node, piece: Option<usize>| {
        let forward = m.int("f", 0, capacity);
        let backward = m.int("f", 0, capacity);
        // a piece carries flow only while it is drawn, and is drawn only while it carries flow
        if let Some(e) = piece {
            m.linear(&[(forward, 1), (backward, 1), (var[&e], -capacity)], -capacity, 0, &[]);
            m.linear(&[(forward, 1), (backward, 1), (var[&e], -1)], 0, 2 * capacity, &[]);
        }
        flows_at.entry(a).or_default().extend([(forward, -1), (backward, 1)]);
        flows_at.entry(b).or_default().extend([(forward, 1), (backward, -1)]);
        edges.push(Edge { ends: [a, b], piece, flows: [forward, backward] });
    };
    for &e in var.keys() {
        if let Some(ends) = piece_ends(&pieces[e], &gate_terminal) {
            edge(&mut m, ends[0], ends[1], Some(e));
        }
    }
    for &t in &mine {
        for &(x, k) in &terminals[t].nodes {
            edge(&mut m, Node::Terminal(t), Node::M1(x, k), None);
        }
    }
    let root = mine[0];
    let mut demand: BTreeMap<Node, Vec<(usize, i64)>> = BTreeMap::new();
    let mut constant: BTreeMap<Node, i64> = BTreeMap::new();
    for &t in &mine[1..] {
        constant.insert(Node::Terminal(t), 1);
    }
    constant.insert(Node::Terminal(root), -(mine.len() as i64 - 1));
    if is_port {
        for e in &access {
            let a = var[e];
            demand.entry(pieces[*e].ends[0]).or_default().push((a, 1));
            demand.entry(Node::Terminal(root)).or_default().push((a, -1));
        }
    }
    let nodes: BTreeSet<Node> = flows_at.keys().chain(demand.keys()).chain(constant.keys()).copied().collect();
    for node in nodes {
        let mut terms = flows_at.get(&node).cloned().unwrap_or_default();
        for &(a, c) in demand.get(&node).into_iter().flatten() {
            terms.push((a, -c));
        }
        let c = constant.get(&node).copied().unwrap_or(0);
        m.linear(&terms, c, c, &[]);
    }
    Ok((m, var, edges))
}

/// An edge of one net's flow: its two nodes, its piece where it has one, and its flow variables.
struct Edge {
    ends: [Node; 2],
    piece: Option<usize>,
    flows: [usize; 2],
}

/// The two nodes that a piece joins, for the pieces that join two.
fn piece_ends(piece: &Piece, gate_terminal: &dyn Fn(usize) -> usize) -> Option<[Node; 2]> {
    match (&piece.kind, piece.ends.as_slice()) {
        (Kind::Wire, [a, b]) => Some([*a, *b]),
        (Kind::GatePad(g), [a]) => Some([Node::Terminal(gate_terminal(*g)), *a]),
        (Kind::PolyJoin(a, b), []) => Some([Node::Terminal(gate_terminal(*a)), Node::Terminal(gate_terminal(*b))]),
        _ => None,
    }
}

/// A cheap tree for one net to start the search from: from the root, the cheapest path to the
/// nearest terminal not yet reached, again and again, then the two cheapest access points of a
/// pin. An error names the terminals that cannot be reached at all.
fn grow(
    net: &str,
    pieces: &[Piece],
    open: &[bool],
    terminals: &[Terminal],
    ports: &[String],
    cost: &dyn Fn(usize) -> i64,
) -> Result<Vec<usize>, String> {
    use std::cmp::Reverse;
    use std::collections::BinaryHeap;
    let mine: Vec<usize> = (0..terminals.len()).filter(|&t| terminals[t].net == net).collect();
    let gate_terminal = |g: usize| mine.iter().copied().find(|&t| terminals[t].gate == Some(g)).unwrap();
    let mut links: BTreeMap<Node, Vec<(Node, i64, Option<usize>)>> = BTreeMap::new();
    for e in (0..pieces.len()).filter(|&e| open[e]) {
        if let Some([a, b]) = piece_ends(&pieces[e], &gate_terminal) {
            let c = cost(e);
            links.entry(a).or_default().push((b, c, Some(e)));
            links.entry(b).or_default().push((a, c, Some(e)));
        }
    }
    for &t in &mine {
        for &(x, k) in &terminals[t].nodes {
            links.entry(Node::Terminal(t)).or_default().push((Node::M1(x, k), 0, None));
            links.entry(Node::M1(x, k)).or_default().push((Node::Terminal(t), 0, None));
        }
    }
    if ports.iter().any(|p| p == net) {
        for e in (0..pieces.len()).filter(|&e| open[e] && pieces[e].kind.is_access()) {
            links.entry(pieces[e].ends[0]).or_default().push((Node::Access(e), cost(e), Some(e)));
        }
    }
    let mut tree: BTreeSet<Node> = BTreeSet::from([Node::Terminal(mine[0])]);
    let mut chosen: Vec<usize> = Vec::new();
    let mut pad_of: BTreeMap<usize, usize> = BTreeMap::new();
    let pad_gate = |e: usize| match pieces[e].kind {
        Kind::GatePad(g) => Some(g),
        _ => None,
    };
    // cheapest path from the tree to a node that `wanted` accepts, added to the tree
    let extend = |tree: &mut BTreeSet<Node>, chosen: &mut Vec<usize>, pad_of: &mut BTreeMap<usize, usize>, wanted: &dyn Fn(Node) -> bool| -> Option<Node> {
        let mut best: BTreeMap<Node, (i64, Option<(Node, Option<usize>)>)> = BTreeMap::new();
        let mut heap = BinaryHeap::new();
        for &n in tree.iter() {
            best.insert(n, (0, None));
            heap.push(Reverse((0, n)));
        }
        while let Some(Reverse((d, n))) = heap.pop() {
            if best[&n].0 < d {
                continue;
            }
            if !tree.contains(&n) && wanted(n) {
                let mut at = n;
                while let Some((from, piece)) = best[&at].1 {
                    if let Some(e) = piece {
                        chosen.push(e);
                        if let Some(g) = pad_gate(e) {
                            pad_of.insert(g, e);
                        }
                    }
                    tree.insert(at);
                    at = from;
                }
                return Some(n);
            }
            // an unreached terminal ends a path, and a gate keeps to one contact
            if matches!(n, Node::Terminal(_)) && !tree.contains(&n) {
                continue;
            }
            for &(next, cost, piece) in links.get(&n).into_iter().flatten() {
                if let Some(g) = piece.and_then(pad_gate) {
                    if pad_of.get(&g).is_some_and(|&used| Some(used) != piece) {
                        continue;
                    }
                }
                let d2 = d + cost;
                if best.get(&next).is_none_or(|b| d2 < b.0) {
                    best.insert(next, (d2, Some((n, piece))));
                    heap.push(Reverse((d2, next)));
                }
            }
        }
        None
    };
    let targets: BTreeSet<Node> = mine[1..].iter().map(|&t| Node::Terminal(t)).collect();
    while targets.iter().any(|t| !tree.contains(t)) {
        let reached = extend(&mut tree, &mut chosen, &mut pad_of, &|n| targets.contains(&n)).ok_or_else(|| {
            let missing: Vec<String> = targets
                .iter()
                .filter(|t| !tree.contains(t))
                .map(|t| match t {
                    Node::Terminal(i) => terminals[*i].describe(),
                    _ => String::new(),
                })
                .collect();
            format!("{net} cannot reach {}", missing.join(", "))
        })?;
        if let Node::Terminal(t) = reached {
            tree.extend(terminals[t].nodes.iter().map(|&(x, k)| Node::M1(x, k)));
        }
    }
    if ports.iter().any(|p| p == net) {
        let escape = |n: Node| matches!(n, Node::Access(e) if pieces[e].kind == Kind::Escape);
        let first = extend(&mut tree, &mut chosen, &mut pad_of, &escape)
            .ok_or_else(|| format!("pin {net} reaches no access point with a Metal2 way out"))?;
        let Node::Access(first) = first else { unreachable!() };
        let elsewhere = |n: Node| matches!(n, Node::Access(e) if pieces[e].ends[0] != pieces[first].ends[0]);
        extend(&mut tree, &mut chosen, &mut pad_of, &elsewhere).ok_or_else(|| format!("pin {net} reaches too few access points"))?;
    }
    Ok(chosen)
}

/// Hints for a tree of pieces: each piece's use and the flow on each edge, from the root out.
fn hint_tree(m: &mut Model, var: &BTreeMap<usize, usize>, edges: &[Edge], tree: &[usize], root: Node, demands: &BTreeMap<Node, i64>) {
    for (&e, &v) in var {
        m.hint(v, tree.contains(&e) as i64);
    }
    // a spanning tree of the chosen edges, from the root
    let usable: Vec<usize> = (0..edges.len()).filter(|&i| edges[i].piece.is_none_or(|e| tree.contains(&e))).collect();
    let mut parent: BTreeMap<Node, usize> = BTreeMap::new();
    let mut order = vec![root];
    let mut seen = BTreeSet::from([root]);
    let mut next = 0;
    while next < order.len() {
        let n = order[next];
        next += 1;
        for &i in &usable {
            let [a, b] = edges[i].ends;
            let other = if a == n { b } else if b == n { a } else { continue };
            if seen.insert(other) {
                parent.insert(other, i);
                order.push(other);
            }
        }
    }
    let mut below: BTreeMap<Node, i64> = demands.clone();
    let mut flow = vec![[0i64; 2]; edges.len()];
    for &n in order.iter().rev() {
        let Some(&i) = parent.get(&n) else { continue };
        let carried = below.get(&n).copied().unwrap_or(0);
        let from = if edges[i].ends[0] == n { edges[i].ends[1] } else { edges[i].ends[0] };
        *below.entry(from).or_insert(0) += carried;
        if edges[i].ends[1] == n {
            flow[i][0] = carried;
        } else {
            flow[i][1] = carried;
        }
    }
    for (i, e) in edges.iter().enumerate() {
        m.hint(e.flows[0], flow[i][0]);
        m.hint(e.flows[1], flow[i][1]);
    }
}

fn decode(pieces: &[Piece], taken: &[(usize, String)]) -> (Vec<(Layer, Rect, String)>, Vec<(String, i64, i64)>) {
    let mut shapes = Vec::new();
    let mut access = Vec::new();
    for (e, net) in taken {
        let piece = &pieces[*e];
        for (layer, rect) in &piece.drawn {
            shapes.push((*layer, *rect, net.clone()));
        }
        if piece.kind.is_access() {
            if let Some((_, r)) = piece.drawn.first() {
                access.push((net.clone(), (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2));
            }
        }
    }
    shapes.sort();
    access.sort();
    (shapes, access)
}

pub fn template_wire(dims: &Dims) -> i64 {
    (dims.via + 2 * dims.m1_over_via).max(dims.m1_width)
}

pub fn channel_of_supply(net: &str) -> Option<Channel> {
    match net {
        "VSS" => Some(Channel::N),
        "VDD" => Some(Channel::P),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::kit;

    fn metal(layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64, net: &str) -> (Layer, Rect, String) {
        (layer, Rect::new(x0, y0, x1, y1), net.to_string())
    }

    /// A pin with a terminal at M1 node (0, 0) and landings of the given kinds at nodes (0, k).
    fn pin_model(kinds: &[Kind]) -> Result<Model, String> {
        let landing = |k: usize, kind: &Kind| Piece {
            kind: kind.clone(),
            ends: vec![Node::M1(0, k)],
            drawn: Vec::new(),
            reserved: Vec::new(),
            cost: 1,
            nets: vec!["A".into()],
        };
        let wire = |k: usize| Piece { kind: Kind::Wire, ends: vec![Node::M1(0, k), Node::M1(0, k + 1)], ..landing(k, &Kind::Wire) };
        let mut pieces: Vec<Piece> = (0..kinds.len()).map(wire).collect();
        pieces.extend(kinds.iter().enumerate().map(|(k, kind)| landing(k + 1, kind)));
        let terminals = vec![Terminal { net: "A".into(), nodes: vec![(0, 0)], gate: None, x: 0 }];
        let open = vec![true; pieces.len()];
        let apart = vec![Vec::new(); pieces.len()];
        model("pins", "A", &pieces, &open, &apart, &terminals, &["A".to_string()]).map(|(m, _, _)| m)
    }

    #[test]
    fn a_pin_needs_one_landing_with_a_metal2_way_out() {
        assert!(pin_model(&[Kind::Access, Kind::Escape]).is_ok());
        assert!(pin_model(&[Kind::Escape, Kind::Escape]).is_ok());
        assert!(pin_model(&[Kind::Access, Kind::Access]).unwrap_err().contains("no access point with a Metal2 way out"));
        assert!(pin_model(&[Kind::Escape]).unwrap_err().contains("fewer than two"));
    }

    #[test]
    fn gap_of_one_net_is_filled_only_below_the_spacing() {
        let k = kit();
        // Metal2 space 0.21: a gap of 0.205 is filled, one of 0.21 is left
        let near = [metal(Layer::Metal2, 0, 0, 200, 500, "a"), metal(Layer::Metal2, 0, 705, 200, 1200, "a")];
        assert_eq!(bridges(&near, &[], &[], &k.dims).unwrap(), vec![metal(Layer::Metal2, 0, 500, 200, 705, "a")]);
        let apart = [metal(Layer::Metal2, 0, 0, 200, 500, "a"), metal(Layer::Metal2, 0, 710, 200, 1200, "a")];
        assert!(bridges(&apart, &[], &[], &k.dims).unwrap().is_empty());
        // two nets at the same gap are the router's business, not a fill
        let two = [metal(Layer::Metal2, 0, 0, 200, 500, "a"), metal(Layer::Metal2, 0, 705, 200, 1200, "b")];
        assert!(bridges(&two, &[], &[], &k.dims).unwrap().is_empty());
    }

    #[test]
    fn poly_fill_keeps_off_activ() {
        let k = kit();
        // a poly gap of 0.14 below Gat.b, with Activ Gat.d (0.07) beside the fill and then 5 nm nearer
        let gap = [metal(Layer::Poly, 0, 0, 130, 500, "g"), metal(Layer::Poly, 0, 640, 130, 1000, "g")];
        let beside = |x0: i64| [Rect::new(x0, 400, x0 + 600, 800)];
        assert_eq!(bridges(&gap, &[], &beside(200), &k.dims).unwrap(), vec![metal(Layer::Poly, 0, 500, 130, 640, "g")]);
        let err = bridges(&gap, &[], &beside(195), &k.dims).unwrap_err();
        assert!(err.contains("g leaves a gap on Poly") && err.contains("Activ"), "{err}");
    }

    #[test]
    fn corner_gap_takes_a_fill_clear_of_other_nets() {
        let k = kit();
        // Metal1 space 0.18: corners 0.10 apart in x and 0.10 in y
        let a = metal(Layer::Metal1, 0, 0, 160, 600, "a");
        let b = metal(Layer::Metal1, 260, 700, 900, 860, "a");
        let fill = bridges(&[a.clone(), b.clone()], &[], &[], &k.dims).unwrap();
        assert_eq!(fill.len(), 1);
        assert!(fill[0].1.overlaps(&a.1) && fill[0].1.overlaps(&b.1), "{fill:?}");
        // with another net just right of the corner, an L along the first shape is left
        let other = metal(Layer::Metal1, 420, 300, 580, 600, "c");
        let fill = bridges(&[a.clone(), b.clone()], std::slice::from_ref(&other), &[], &k.dims).unwrap();
        assert!(fill.len() == 2 && fill.iter().all(|f| !too_close(&f.1, &other.1, k.dims.m1_space)), "{fill:?}");
        // either order of the two shapes, and the mirror image with the gap running down, fill alike
        let swapped = bridges(&[b.clone(), a.clone()], std::slice::from_ref(&other), &[], &k.dims).unwrap();
        assert_eq!(swapped, fill);
        let flip = |m: &(Layer, Rect, String)| (m.0, Rect::new(m.1.x0, -m.1.y0, m.1.x1, -m.1.y1), m.2.clone());
        let down = bridges(&[flip(&a), flip(&b)], &[flip(&other)], &[], &k.dims).unwrap();
        assert_eq!(down, fill.iter().map(flip).collect::<Vec<_>>());
        // and with no room at all the cell fails, naming the net
        let blocker = metal(Layer::Metal1, 200, 620, 240, 660, "c");
        let err = bridges(&[a, b], &[blocker], &[], &k.dims).unwrap_err();
        assert!(err.starts_with("a leaves a gap on Metal1"), "{err}");
    }

    #[test]
    fn short_island_is_lengthened_to_the_least_area() {
        let k = kit();
        // a 0.26 x 0.21 pad alone: 0.0546 um2 against M1.d 0.09
        let mut routed = vec![metal(Layer::Metal1, 1000, 1000, 1260, 1210, "a")];
        widen(&mut routed, &[], 5000, &k.dims).unwrap();
        let area = routed[0].1.width() * routed[0].1.height();
        assert!(area >= k.dims.m1_area && area < k.dims.m1_area + 210 * k.dims.grid, "{:?}", routed[0].1);
        // one of exactly 0.09 um2 is left alone, one a grid step short grows
        let mut enough = vec![metal(Layer::Metal1, 1000, 1000, 1300, 1300, "a")];
        widen(&mut enough, &[], 5000, &k.dims).unwrap();
        assert_eq!(enough[0].1, Rect::new(1000, 1000, 1300, 1300));
        let mut short = vec![metal(Layer::Metal1, 1000, 1000, 1300, 1295, "a")];
        widen(&mut short, &[], 5000, &k.dims).unwrap();
        assert!(short[0].1.width() * short[0].1.height() >= k.dims.m1_area, "{:?}", short[0].1);
        // an island on a contact stack of 0.08 um2 has enough with it
        let mut touching = vec![metal(Layer::Metal1, 1000, 1000, 1260, 1210, "a")];
        let stack = [metal(Layer::Metal1, 1000, 500, 1160, 1000, "a")];
        widen(&mut touching, &stack, 5000, &k.dims).unwrap();
        assert_eq!(touching[0].1, Rect::new(1000, 1000, 1260, 1210));
        // boxed in by other nets on every side, it fails
        let mut boxed = vec![metal(Layer::Metal1, 1000, 1000, 1260, 1210, "a")];
        let walls = [
            metal(Layer::Metal1, 640, 600, 820, 1600, "b"),
            metal(Layer::Metal1, 1440, 600, 1620, 1600, "b"),
            metal(Layer::Metal1, 640, 640, 1620, 820, "b"),
            metal(Layer::Metal1, 640, 1390, 1620, 1570, "b"),
        ];
        let err = widen(&mut boxed, &walls, 5000, &k.dims).unwrap_err();
        assert!(err.contains("below its least area"), "{err}");
    }

    /// Other-net walls round a 300 nm long pad at the Metal1 space, with `room` nm to spare above and below.
    fn walls_round(y0: i64, y1: i64, room: i64) -> Vec<(Layer, Rect, String)> {
        vec![
            metal(Layer::Metal1, 640, 400, 820, 1900, "b"),
            metal(Layer::Metal1, 1480, 400, 1660, 1900, "b"),
            metal(Layer::Metal1, 640, y0 - room - 180 - 180, 1660, y0 - room - 180, "b"),
            metal(Layer::Metal1, 640, y1 + room + 180, 1660, y1 + room + 180 + 180, "b"),
        ]
    }

    fn on_grid(r: &Rect, grid: i64) -> bool {
        [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % grid == 0)
    }

    #[test]
    fn island_grows_by_whole_grid_steps_at_each_end() {
        let k = kit();
        let g = k.dims.grid;
        // 0.300 x 0.215 needs 85 nm across, 17 steps, with room for 9 steps on either side only
        let mut odd = vec![metal(Layer::Metal1, 1000, 1000, 1300, 1215, "a")];
        widen(&mut odd, &walls_round(1000, 1215, 9 * g), 5000, &k.dims).unwrap();
        let grown = odd[0].1;
        assert!(on_grid(&grown, g), "{grown:?}");
        assert_eq!((grown.x0, grown.x1, grown.height()), (1000, 1300, 300), "{grown:?}");
        assert!(grown.y0 >= 1000 - 9 * g && grown.y1 <= 1215 + 9 * g, "{grown:?}");
        // 0.300 x 0.210 needs 90 nm, 18 steps, 9 on each side
        let mut even = vec![metal(Layer::Metal1, 1000, 1000, 1300, 1210, "a")];
        widen(&mut even, &walls_round(1000, 1210, 9 * g), 5000, &k.dims).unwrap();
        assert_eq!(even[0].1, Rect::new(1000, 1000 - 9 * g, 1300, 1210 + 9 * g));
        // one step less room than the odd pad needs fails
        let mut tight = vec![metal(Layer::Metal1, 1000, 1000, 1300, 1215, "a")];
        let err = widen(&mut tight, &walls_round(1000, 1215, 8 * g), 5000, &k.dims).unwrap_err();
        assert!(err.contains("below its least area"), "{err}");
    }

    #[test]
    fn island_is_measured_with_the_stack_it_touches() {
        let k = kit();
        // a 0.290 x 0.190 Via1 landing over the top of a 0.160 wide stack: 89500 nm2 together, or 90300 with the stack 5 nm longer
        let landing = || vec![metal(Layer::Metal1, 1000, 1300, 1290, 1490, "a")];
        let stack = |y0: i64| [metal(Layer::Metal1, 1000, y0, 1160, 1400, "a")];
        let union = |routed: &[(Layer, Rect, String)], fixed: &[(Layer, Rect, String)]| {
            union_area(&routed.iter().chain(fixed).map(|m| m.1).collect::<Vec<_>>())
        };
        let mut short = landing();
        assert_eq!(union(&short, &stack(1085)), k.dims.m1_area - 500);
        widen(&mut short, &stack(1085), 5000, &k.dims).unwrap();
        assert!(union(&short, &stack(1085)) >= k.dims.m1_area, "{short:?}");
        assert!(on_grid(&short[0].1, k.dims.grid) && short[0].1.contains(&landing()[0].1), "{short:?}");
        let mut enough = landing();
        assert_eq!(union(&enough, &stack(1080)), k.dims.m1_area + 300);
        widen(&mut enough, &stack(1080), 5000, &k.dims).unwrap();
        assert_eq!(enough, landing());
        // with a shorter routed stub on the landing, the landing grows in either order
        let stub = metal(Layer::Metal1, 1000, 1490, 1160, 1500, "a");
        let mut forward = vec![landing()[0].clone(), stub.clone()];
        assert_eq!(union(&forward, &stack(1095)), k.dims.m1_area - 500);
        widen(&mut forward, &stack(1095), 5000, &k.dims).unwrap();
        assert_eq!(forward[1], stub);
        assert_ne!(forward[0], landing()[0]);
        let mut backward = vec![stub.clone(), landing()[0].clone()];
        widen(&mut backward, &stack(1095), 5000, &k.dims).unwrap();
        assert_eq!(backward, vec![forward[1].clone(), forward[0].clone()]);
    }

    #[test]
    fn narrow_overlap_takes_a_fill_of_the_least_width() {
        let k = kit();
        // overlap of 155 nm across a 100 nm gap, one grid step below M1.a
        let a = metal(Layer::Metal1, 0, 0, 400, 300, "a");
        let b = metal(Layer::Metal1, 245, 400, 700, 700, "a");
        let fill = bridges(&[a.clone(), b.clone()], &[], &[], &k.dims).unwrap();
        // b ends inside the fill and is carried on to its left end
        assert_eq!(fill, vec![metal(Layer::Metal1, 240, 300, 400, 400, "a"), metal(Layer::Metal1, 240, 400, 245, 560, "a")]);
        assert_eq!(bridges(&[b.clone(), a.clone()], &[], &[], &k.dims).unwrap(), fill);
        // the same gap turned on its side fills alike
        let side = |m: &(Layer, Rect, String)| (m.0, m.1.transposed(), m.2.clone());
        let turned = bridges(&[side(&a), side(&b)], &[], &[], &k.dims).unwrap();
        assert_eq!(turned, fill.iter().map(side).collect::<Vec<_>>());
        // an overlap of exactly M1.a is filled as it stands
        let wide = metal(Layer::Metal1, 240, 400, 700, 700, "a");
        assert_eq!(bridges(&[a.clone(), wide], &[], &[], &k.dims).unwrap(), vec![metal(Layer::Metal1, 240, 300, 400, 400, "a")]);
    }

    #[test]
    fn shape_ending_inside_the_fill_is_carried_clear_of_other_nets() {
        let k = kit();
        let a = metal(Layer::Metal1, 0, 0, 400, 300, "a");
        let b = metal(Layer::Metal1, 245, 400, 700, 700, "a");
        // another net 179 nm left of the carry of b, so a is carried instead
        let other = metal(Layer::Metal1, 0, 420, 61, 600, "c");
        let fill = bridges(&[a.clone(), b.clone()], std::slice::from_ref(&other), &[], &k.dims).unwrap();
        assert_eq!(fill, vec![metal(Layer::Metal1, 245, 300, 405, 400, "a"), metal(Layer::Metal1, 400, 140, 405, 300, "a")]);
        assert!(fill.iter().all(|f| !too_close(&f.1, &other.1, k.dims.m1_space)), "{fill:?}");
        // with that net one step further away the cheaper carry on the left comes back
        let further = metal(Layer::Metal1, 0, 420, 60, 600, "c");
        let fill = bridges(&[a, b], &[further], &[], &k.dims).unwrap();
        assert_eq!(fill[1], metal(Layer::Metal1, 240, 400, 245, 560, "a"));
    }

    /// A gate pad of gate `gate` on net `net` with its contact's lower left corner at x.
    fn pad(gate: usize, net: &str, x: i64, node: usize, cnt: i64) -> Piece {
        Piece {
            kind: Kind::GatePad(gate),
            ends: vec![Node::M1(node, 0)],
            drawn: vec![(Layer::Cont, Rect::new(x, 0, x + cnt, cnt))],
            reserved: vec![],
            cost: 1,
            nets: vec![net.into()],
        }
    }

    #[test]
    fn same_net_contacts_keep_cnt_b_or_merge() {
        let k = kit();
        let (cnt, space, g) = (k.dims.cnt, k.dims.cnt_space, k.dims.grid);
        let pieces = vec![
            pad(0, "CLK", 0, 0, cnt),
            pad(1, "CLK", cnt + space - g, 1, cnt),
            pad(2, "CLK", 2 * (cnt + space) - g, 2, cnt),
            pad(3, "CLK", 0, 3, cnt),
            pad(0, "CLK", 10 * cnt, 4, cnt),
            pad(4, "D", cnt + space - g, 5, cnt),
        ];
        let apart = same_net_contacts(&pieces, &k.dims);
        // one step closer than Cnt.b is apart, exactly Cnt.b is not; a shared contact merges
        assert_eq!(apart[0], vec![1]);
        assert_eq!(apart[1], vec![0, 3]);
        assert_eq!(apart[3], vec![1]);
        assert!(apart[2].is_empty() && apart[4].is_empty() && apart[5].is_empty(), "{apart:?}");
    }

    #[test]
    fn a_net_never_takes_two_contacts_closer_than_cnt_b() {
        let k = kit();
        let (cnt, space, g) = (k.dims.cnt, k.dims.cnt_space, k.dims.grid);
        // gates 0 and 1 of CLK: the near pads are cheapest, gate 1 also has a far pad
        let wire = |a: usize, b: usize, cost: i64| Piece {
            kind: Kind::Wire,
            ends: vec![Node::M1(a, 0), Node::M1(b, 0)],
            drawn: vec![],
            reserved: vec![],
            cost,
            nets: vec!["CLK".into()],
        };
        let mut far = pad(1, "CLK", 3 * (cnt + space), 2, cnt);
        far.cost = 5;
        let pieces = vec![pad(0, "CLK", 0, 0, cnt), pad(1, "CLK", cnt + space - g, 1, cnt), far, wire(0, 1, 1), wire(1, 2, 1)];
        let terminals = vec![
            Terminal { net: "CLK".into(), nodes: vec![], gate: Some(0), x: 0 },
            Terminal { net: "CLK".into(), nodes: vec![], gate: Some(1), x: 400 },
        ];
        let open = vec![true; pieces.len()];
        let apart = same_net_contacts(&pieces, &k.dims);
        // the cheap tree takes both near pads, and the model's answer does not
        let tree = grow("CLK", &pieces, &open, &terminals, &[], &|e| pieces[e].cost).unwrap();
        assert!(tree.contains(&0) && tree.contains(&1), "{tree:?}");
        let (mut m, var, edges) = model("contacts", "CLK", &pieces, &open, &apart, &terminals, &[]).unwrap();
        hint_tree(&mut m, &var, &edges, &tree, Node::Terminal(0), &BTreeMap::from([(Node::Terminal(1), 1)]));
        let solver = crate::solver::tests::solver("same_net_contacts");
        let reply = solver.solve(&m, ROUTE_LIMIT, &["OPTIMAL", "FEASIBLE"]).unwrap();
        assert_eq!((reply.value(var[&0]), reply.value(var[&1]), reply.value(var[&2])), (1, 0, 1));
        // without the far pad the two gates cannot both have contacts
        let near: Vec<Piece> = [0, 1, 3].iter().map(|&e| pieces[e].clone()).collect();
        let apart = same_net_contacts(&near, &k.dims);
        let (m, _, _) = model("contacts_near", "CLK", &near, &vec![true; near.len()], &apart, &terminals, &[]).unwrap();
        assert_eq!(solver.solve(&m, ROUTE_LIMIT, &["OPTIMAL", "FEASIBLE", "INFEASIBLE"]).unwrap().status, "INFEASIBLE");
    }
}
