//! The routing model of one cell.
//!
//! Metal1 runs on the template's horizontal tracks and in short vertical stubs over contact
//! and gate columns, Metal2 on the vertical pin tracks, and Via1 where they cross. Every
//! candidate piece is a Boolean per net. A single flow per net carries one unit from its root
//! terminal to every other terminal and every chosen pin access point, and pieces of
//! different nets that would break a Metal1, Metal2, Via1 or poly rule are excluded by
//! clauses found from their geometry. Supply straps are fixed before routing.

use crate::devices::Devices;
use crate::dims::Dims;
use crate::geom::{too_close, Rect};
use crate::netlist::{Channel, Netlist};
use crate::solver::{Lit, Model, Solver};
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet};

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
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Kind {
    Wire,
    /// A gate contact of gate line `usize`
    GatePad(usize),
    /// A landing for the block router's Via1 on a pin
    Access,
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

#[derive(Debug, Clone)]
pub struct Routed {
    pub shapes: Vec<(Layer, Rect, String)>,
    pub access: Vec<(String, i64, i64)>,
    pub status: String,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
}

struct Terminal {
    net: String,
    /// M1 nodes it covers, or the gate line it belongs to
    nodes: Vec<(usize, usize)>,
    gate: Option<usize>,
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

fn clash(a: &[(Layer, Rect)], b: &[(Layer, Rect)], dims: &Dims) -> bool {
    a.iter().any(|(la, ra)| b.iter().any(|(lb, rb)| la == lb && too_close(ra, rb, spacing(dims, *la))))
}

pub struct Fixed {
    pub metal1: Vec<(Rect, String)>,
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
) -> Result<Routed, String> {
    let wire = template_wire(dims);
    let m2_tracks = template.m2_tracks(width);
    let ys = &template.m1_tracks;
    let mut stub_xs: BTreeSet<i64> = devices.diffusions.iter().map(|d| d.x).collect();
    stub_xs.extend(devices.gates.iter().map(|g| g.x));
    let mut xs: BTreeSet<i64> = stub_xs.clone();
    xs.extend(m2_tracks.iter().copied());
    let xs: Vec<i64> = xs.into_iter().collect();
    let xi = |x: i64| xs.binary_search(&x).unwrap();
    let m2i: BTreeMap<i64, usize> = m2_tracks.iter().enumerate().map(|(i, &x)| (x, i)).collect();
    let stack_half = dims.stack_width() / 2;
    let via_m1 = (dims.via + 2 * dims.via_endcap, dims.via + 2 * dims.m1_over_via.max((wire - dims.via) / 2));
    let via_m2 = ((dims.via + 2 * dims.m2_over_via).max(dims.m2_width), dims.via + 2 * dims.via_endcap);
    let m2_end = dims.via / 2 + dims.via_endcap;

    // routed nets and their terminals
    let mut terminals: Vec<Terminal> = Vec::new();
    for d in &devices.diffusions {
        let Some(stack) = d.stack else { continue };
        if Netlist::is_supply(&d.net) {
            continue;
        }
        let nodes = ys
            .iter()
            .enumerate()
            .filter(|(_, &y)| stack.y0 <= y && y <= stack.y1)
            .map(|(k, _)| (xi(d.x), k))
            .collect();
        terminals.push(Terminal { net: d.net.clone(), nodes, gate: None });
    }
    for (g, line) in devices.gates.iter().enumerate() {
        if Netlist::is_supply(&line.net) {
            return Err(format!("{name}: gate tied to {} is not supported", line.net));
        }
        terminals.push(Terminal { net: line.net.clone(), nodes: Vec::new(), gate: Some(g) });
    }
    let ports = netlist.signal_ports();
    let mut nets: BTreeSet<String> = terminals.iter().map(|t| t.net.clone()).collect();
    nets.extend(ports.iter().cloned());
    let nets: Vec<String> = nets.into_iter().collect();

    // candidate pieces
    let mut pieces: Vec<Piece> = Vec::new();
    let everyone = nets.clone();
    for (k, &y) in ys.iter().enumerate() {
        for pair in xs.windows(2) {
            let rect = Rect::new(pair[0] - wire / 2, y - wire / 2, pair[1] + wire / 2, y + wire / 2);
            pieces.push(Piece {
                kind: Kind::Wire,
                ends: vec![Node::M1(xi(pair[0]), k), Node::M1(xi(pair[1]), k)],
                drawn: vec![(Layer::Metal1, rect)],
                reserved: vec![],
                cost: (pair[1] - pair[0]) / dims.grid + 1,
                nets: everyone.clone(),
            });
        }
    }
    for &x in &stub_xs {
        for k in 0..ys.len().saturating_sub(1) {
            let rect = Rect::new(x - stack_half, ys[k] - wire / 2, x + stack_half, ys[k + 1] + wire / 2);
            pieces.push(Piece {
                kind: Kind::Wire,
                ends: vec![Node::M1(xi(x), k), Node::M1(xi(x), k + 1)],
                drawn: vec![(Layer::Metal1, rect)],
                reserved: vec![],
                cost: (ys[k + 1] - ys[k]) / dims.grid,
                nets: everyone.clone(),
            });
        }
    }
    for (&x, &t) in &m2i {
        for k in 0..ys.len().saturating_sub(1) {
            let rect = Rect::new(x - dims.m2_width / 2, ys[k] - m2_end, x + dims.m2_width / 2, ys[k + 1] + m2_end);
            pieces.push(Piece {
                kind: Kind::Wire,
                ends: vec![Node::M2(t, k), Node::M2(t, k + 1)],
                drawn: vec![(Layer::Metal2, rect)],
                reserved: vec![],
                cost: 4 * (ys[k + 1] - ys[k]) / dims.grid,
                nets: everyone.clone(),
            });
        }
        for (k, &y) in ys.iter().enumerate() {
            pieces.push(Piece {
                kind: Kind::Wire,
                ends: vec![Node::M1(xi(x), k), Node::M2(t, k)],
                drawn: vec![
                    (Layer::Via1, Rect::centred(x, y, dims.via, dims.via)),
                    (Layer::Metal1, Rect::centred(x, y, via_m1.0, via_m1.1)),
                    (Layer::Metal2, Rect::centred(x, y, via_m2.0, via_m2.1)),
                ],
                reserved: vec![],
                cost: 200,
                nets: everyone.clone(),
            });
        }
    }
    // gate contacts
    let poly_pad = dims.poly_pad();
    let m1_pad = (dims.cnt + 2 * dims.m1_endcap, wire.max(dims.cnt + 2 * dims.m1_over_cnt));
    for (g, line) in devices.gates.iter().enumerate() {
        let offset = dims.contact_offset(line.half);
        for (shift, cost) in [(0, 0), (-offset, 20), (offset, 20)] {
            let x = line.x + shift;
            if x - poly_pad / 2 < dims.poly_space / 2 || x + poly_pad / 2 > width - dims.poly_space / 2 {
                continue;
            }
            if xs.binary_search(&x).is_err() {
                continue;
            }
            for (k, &y) in ys.iter().enumerate() {
                let pad = Rect::centred(x, y, poly_pad, poly_pad);
                let mut poly = vec![pad];
                if shift != 0 {
                    poly.push(Rect::new(line.x - line.half, y - poly_pad / 2, x, y + poly_pad / 2));
                }
                if y + poly_pad / 2 > line.rect.y1 {
                    poly.push(Rect::new(line.x - line.half, line.rect.y1, line.x + line.half, y + poly_pad / 2));
                }
                if y - poly_pad / 2 < line.rect.y0 {
                    poly.push(Rect::new(line.x - line.half, y - poly_pad / 2, line.x + line.half, line.rect.y0));
                }
                let contact = Rect::centred(x, y, dims.cnt, dims.cnt);
                // keep clear of every Activ and of the other gate lines
                let activ_clear = devices.activ.iter().all(|(_, a)| {
                    poly.iter().all(|p| !too_close(p, a, dims.poly_to_activ)) && !too_close(&contact, a, dims.poly_cnt_to_activ)
                });
                let poly_clear = devices.gates.iter().enumerate().all(|(h, other)| {
                    h == g || poly.iter().all(|p| !too_close(p, &other.rect, dims.poly_space))
                });
                let contact_clear = devices
                    .diffusions
                    .iter()
                    .flat_map(|d| d.contacts.iter())
                    .all(|c| !too_close(c, &contact, dims.cnt_space));
                if !(activ_clear && poly_clear && contact_clear) {
                    continue;
                }
                let mut drawn: Vec<(Layer, Rect)> = poly.into_iter().map(|r| (Layer::Poly, r)).collect();
                drawn.push((Layer::Cont, contact));
                drawn.push((Layer::Metal1, Rect::centred(x, y, m1_pad.0, m1_pad.1)));
                pieces.push(Piece {
                    kind: Kind::GatePad(g),
                    ends: vec![Node::M1(xi(x), k)],
                    drawn,
                    reserved: vec![],
                    cost,
                    nets: vec![line.net.clone()],
                });
            }
        }
    }
    // pin access points
    for (&x, _) in &m2i {
        for (k, &y) in ys.iter().enumerate() {
            pieces.push(Piece {
                kind: Kind::Access,
                ends: vec![Node::M1(xi(x), k)],
                drawn: vec![(Layer::Metal1, Rect::centred(x, y, via_m1.0, via_m1.1))],
                reserved: vec![
                    (Layer::Via1, Rect::centred(x, y, dims.via, dims.via)),
                    (Layer::Metal2, Rect::centred(x, y, via_m2.0, via_m2.1)),
                ],
                cost: 1,
                nets: ports.clone(),
            });
        }
    }

    // keep pieces off fixed metal of other nets
    for piece in pieces.iter_mut() {
        let shapes: Vec<(Layer, Rect)> = piece.drawn.iter().chain(piece.reserved.iter()).copied().collect();
        piece.nets.retain(|net| {
            fixed.metal1.iter().all(|(rect, owner)| {
                owner == net || !clash(&shapes, &[(Layer::Metal1, *rect)], dims)
            })
        });
    }
    let gate_has_pad: BTreeSet<usize> = pieces
        .iter()
        .filter_map(|p| match p.kind {
            Kind::GatePad(g) if !p.nets.is_empty() => Some(g),
            _ => None,
        })
        .collect();
    for (g, line) in devices.gates.iter().enumerate() {
        if !gate_has_pad.contains(&g) {
            return Err(format!("{name}: gate {} at x {} nm has no legal contact position", line.net, line.x));
        }
    }

    let mut m = Model::new(&format!("{name}.route"));
    let mut var: BTreeMap<(usize, String), usize> = BTreeMap::new();
    for (e, piece) in pieces.iter().enumerate() {
        for net in &piece.nets {
            var.insert((e, net.clone()), m.bool(&format!("p{e}_{net}")));
        }
    }
    // one net a piece, and its use
    let mut used: Vec<Option<Lit>> = vec![None; pieces.len()];
    for (e, piece) in pieces.iter().enumerate() {
        let lits: Vec<Lit> = piece.nets.iter().map(|n| Lit::Pos(var[&(e, n.clone())])).collect();
        used[e] = match lits.len() {
            0 => None,
            1 => Some(lits[0]),
            _ => {
                m.at_most_one(&lits);
                let u = m.bool(&format!("used{e}"));
                let mut terms: Vec<(usize, i64)> = piece.nets.iter().map(|n| (var[&(e, n.clone())], 1)).collect();
                terms.push((u, -1));
                m.linear(&terms, 0, 0, &[]);
                Some(Lit::Pos(u))
            }
        };
    }
    // spacing between pieces of different nets
    let shapes: Vec<Vec<(Layer, Rect)>> =
        pieces.iter().map(|p| p.drawn.iter().chain(p.reserved.iter()).copied().collect()).collect();
    let bounds: Vec<Rect> = shapes
        .iter()
        .map(|s| {
            s.iter().fold(Rect::new(i64::MAX / 4, i64::MAX / 4, i64::MIN / 4, i64::MIN / 4), |b, (_, r)| {
                Rect { x0: b.x0.min(r.x0), y0: b.y0.min(r.y0), x1: b.x1.max(r.x1), y1: b.y1.max(r.y1) }
            })
        })
        .collect();
    let reach = dims.poly_space.max(dims.m1_space).max(dims.m2_space).max(dims.via_space);
    for a in 0..pieces.len() {
        let Some(ua) = used[a] else { continue };
        for b in a + 1..pieces.len() {
            let Some(ub) = used[b] else { continue };
            if bounds[a].gap(&bounds[b]) >= reach as f64 || !clash(&shapes[a], &shapes[b], dims) {
                continue;
            }
            for (x, y, uy) in [(a, b, ub), (b, a, ua)] {
                for net in &pieces[x].nets {
                    let px = Lit::Pos(var[&(x, net.clone())]);
                    match var.get(&(y, net.clone())) {
                        Some(&py) => m.clause(&[px.not(), uy.not(), Lit::Pos(py)]),
                        None => m.clause(&[px.not(), uy.not()]),
                    }
                }
            }
        }
    }

    // one contact a gate
    for (g, _) in devices.gates.iter().enumerate() {
        let lits: Vec<Lit> = pieces
            .iter()
            .enumerate()
            .filter(|(_, p)| p.kind == Kind::GatePad(g) && !p.nets.is_empty())
            .map(|(e, p)| Lit::Pos(var[&(e, p.nets[0].clone())]))
            .collect();
        m.exactly_one(&lits);
    }

    // connectivity
    for net in &nets {
        let mine: Vec<usize> = (0..terminals.len()).filter(|&t| &terminals[t].net == net).collect();
        let access: Vec<usize> = pieces
            .iter()
            .enumerate()
            .filter(|(e, p)| p.kind == Kind::Access && var.contains_key(&(*e, net.clone())))
            .map(|(e, _)| e)
            .collect();
        let is_port = ports.contains(net);
        if is_port {
            let lits: Vec<(usize, i64)> = access.iter().map(|&e| (var[&(e, net.clone())], 1)).collect();
            if lits.len() < 2 {
                return Err(format!("{name}: pin {net} has fewer than two possible access points"));
            }
            m.linear(&lits, 2, lits.len() as i64, &[]);
        } else {
            for &e in &access {
                m.clause(&[Lit::Neg(var[&(e, net.clone())])]);
            }
        }
        if mine.is_empty() {
            return Err(format!("{name}: net {net} has no terminal"));
        }
        let capacity = (mine.len() + if is_port { access.len() } else { 0 }) as i64;
        // edges: (from, to, optional literal of the piece) with a flow variable each way
        let mut flows_at: BTreeMap<Node, Vec<(usize, i64)>> = BTreeMap::new();
        let mut edge = |m: &mut Model, a: Node, b: Node, piece: Option<usize>| {
            let forward = m.int("f", 0, capacity);
            let backward = m.int("f", 0, capacity);
            if let Some(p) = piece {
                m.linear(&[(forward, 1), (backward, 1), (p, -2 * capacity)], -2 * capacity, 0, &[]);
                m.linear(&[(forward, 1), (backward, 1), (p, -1)], 0, 2 * capacity, &[]);
            }
            flows_at.entry(a).or_default().extend([(forward, -1), (backward, 1)]);
            flows_at.entry(b).or_default().extend([(forward, 1), (backward, -1)]);
        };
        for (e, piece) in pieces.iter().enumerate() {
            let Some(&p) = var.get(&(e, net.clone())) else { continue };
            match (&piece.kind, piece.ends.as_slice()) {
                (Kind::Wire, [a, b]) => edge(&mut m, *a, *b, Some(p)),
                (Kind::GatePad(g), [a]) => {
                    let t = mine.iter().copied().find(|&t| terminals[t].gate == Some(*g)).unwrap();
                    edge(&mut m, Node::Terminal(t), *a, Some(p));
                }
                _ => {}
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
            for &e in &access {
                let a = var[&(e, net.clone())];
                demand.entry(pieces[e].ends[0]).or_default().push((a, 1));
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
    }

    let mut objective = Vec::new();
    for ((e, _), &v) in &var {
        objective.push((v, pieces[*e].cost));
    }
    m.minimise(&objective);
    let reply = solver.solve(&m, 60.0, &["OPTIMAL", "FEASIBLE"])?;

    let mut shapes_out = Vec::new();
    let mut access_out = Vec::new();
    for ((e, net), &v) in &var {
        if reply.value(v) == 0 {
            continue;
        }
        let piece = &pieces[*e];
        for (layer, rect) in &piece.drawn {
            shapes_out.push((*layer, *rect, net.clone()));
        }
        if piece.kind == Kind::Access {
            if let Some((_, r)) = piece.drawn.first() {
                access_out.push((net.clone(), (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2));
            }
        }
    }
    shapes_out.sort();
    access_out.sort();
    Ok(Routed {
        shapes: shapes_out,
        access: access_out,
        status: reply.status.clone(),
        variables: reply.variables,
        constraints: reply.constraints,
        deterministic_time: reply.deterministic_time,
    })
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
