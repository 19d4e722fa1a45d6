//! Columns and the placement model.
//!
//! Each device becomes one or more fingers, and fingers of the two channels that share a
//! gate net stand in one gate column. The placement model chooses the order, flip and x of
//! every column, with spacings taken from the rule values and the sensitive-pair distance,
//! and minimises the cell width in whole sites. Only an OPTIMAL answer is accepted.

use crate::dims::Dims;
use crate::netlist::{CellFile, Channel, Netlist};
use crate::solver::{Lit, Model, Reply, Solver};
use crate::template::Template;
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    pub device: String,
    pub gate: String,
    pub left: String,
    pub right: String,
    pub w: i64,
    pub l: i64,
}

#[derive(Debug, Clone)]
pub struct Column {
    pub gate: String,
    pub n: Option<Finger>,
    pub p: Option<Finger>,
}

impl Column {
    pub fn finger(&self, channel: Channel) -> Option<&Finger> {
        match channel {
            Channel::N => self.n.as_ref(),
            Channel::P => self.p.as_ref(),
        }
    }
    pub fn half_gate(&self) -> i64 {
        self.n.iter().chain(self.p.iter()).map(|f| f.l).max().unwrap_or(0) / 2
    }
}

pub const CHANNELS: [Channel; 2] = [Channel::N, Channel::P];

/// Activ of a finger in y: n-channel fingers sit on the bottom of their region, p-channel on the top.
pub fn finger_span(template: &Template, channel: Channel, w: i64) -> (i64, i64) {
    match channel {
        Channel::N => (template.n_region.0, template.n_region.0 + w),
        Channel::P => (template.p_region.1 - w, template.p_region.1),
    }
}

pub fn columns(netlist: &Netlist, template: &Template, dims: &Dims) -> Result<Vec<Column>, String> {
    let mut by_gate: BTreeMap<(String, Channel), Vec<Finger>> = BTreeMap::new();
    let mut gate_order: Vec<String> = Vec::new();
    for d in &netlist.devices {
        let region = match d.channel {
            Channel::N => template.n_region,
            Channel::P => template.p_region,
        };
        let height = region.1 - region.0;
        let fingers = d.ng.max((d.w + height - 1) / height);
        if d.w % (fingers * dims.grid) != 0 {
            return Err(format!("{}: w {} nm does not split into {fingers} fingers on the grid", d.name, d.w));
        }
        let w = d.w / fingers;
        if w < dims.cnt + 2 * dims.activ_over_cnt {
            return Err(format!("{}: finger width {w} nm leaves no room for a contact", d.name));
        }
        for k in 0..fingers {
            let (left, right) = if k % 2 == 0 { (&d.source, &d.drain) } else { (&d.drain, &d.source) };
            by_gate.entry((d.gate.clone(), d.channel)).or_default().push(Finger {
                device: if fingers > 1 { format!("{}.{k}", d.name) } else { d.name.clone() },
                gate: d.gate.clone(),
                left: left.clone(),
                right: right.clone(),
                w,
                l: d.l,
            });
        }
        if !gate_order.contains(&d.gate) {
            gate_order.push(d.gate.clone());
        }
    }
    let mut columns = Vec::new();
    for gate in gate_order {
        let mut n = by_gate.remove(&(gate.clone(), Channel::N)).unwrap_or_default().into_iter();
        let mut p = by_gate.remove(&(gate.clone(), Channel::P)).unwrap_or_default().into_iter();
        loop {
            match (n.next(), p.next()) {
                (None, None) => break,
                (Some(a), Some(b)) if a.l != b.l => {
                    columns.push(Column { gate: gate.clone(), n: Some(a), p: None });
                    columns.push(Column { gate: gate.clone(), n: None, p: Some(b) });
                }
                (a, b) => columns.push(Column { gate: gate.clone(), n: a, p: b }),
            }
        }
    }
    Ok(columns)
}

/// Facing nets of a finger: (left, right), exchanged when the column is flipped.
pub fn sides(f: &Finger, flipped: bool) -> (&str, &str) {
    if flipped { (&f.right, &f.left) } else { (&f.left, &f.right) }
}

/// Least distance between gate centres of column a placed just left of column b.
pub fn spacing(dims: &Dims, a: &Column, fa: bool, b: &Column, fb: bool) -> i64 {
    let (ha, hb) = (a.half_gate(), b.half_gate());
    let pad = dims.poly_pad();
    let mut least = (ha + dims.poly_space + hb).max(pad + dims.poly_space);
    for channel in CHANNELS {
        let need = match (a.finger(channel), b.finger(channel)) {
            (Some(x), Some(y)) => {
                if sides(x, fa).1 == sides(y, fb).0 {
                    ha + 2 * dims.cnt_to_gate + dims.cnt + hb
                } else {
                    dims.activ_end(ha) + dims.activ_space + dims.activ_end(hb)
                }
            }
            (Some(_), None) => dims.activ_end(ha) + dims.poly_to_activ + hb,
            (None, Some(_)) => ha + dims.poly_to_activ + dims.activ_end(hb),
            (None, None) => 0,
        };
        least = least.max(need);
    }
    dims.up(least)
}

/// Distance from a column's gate centre to the cell side.
pub fn edge_margin(dims: &Dims, c: &Column) -> i64 {
    let h = c.half_gate();
    let activ = if c.n.is_some() || c.p.is_some() { dims.activ_end(h) } else { h };
    dims.up(activ + dims.activ_space / 2).max(dims.up(dims.poly_pad() / 2 + dims.poly_space / 2))
}

#[derive(Debug, Clone)]
pub struct Placed {
    pub column: Column,
    pub x: i64,
    pub flipped: bool,
}

#[derive(Debug, Clone)]
pub struct Placement {
    pub placed: Vec<Placed>,
    pub width: i64,
    pub status: String,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
}

struct Diffusion {
    column: usize,
    channel: Channel,
    /// -1 for the left side of the unflipped finger, +1 for the right
    side: i64,
    w: i64,
}

pub fn place(
    name: &str,
    columns: &[Column],
    cell: &CellFile,
    template: &Template,
    dims: &Dims,
    solver: &Solver,
) -> Result<Placement, String> {
    if columns.is_empty() {
        return Err(format!("{name}: no devices to place"));
    }
    let g = dims.grid;
    let count = columns.len();
    let unit = |nm: i64| (nm + g - 1) / g;
    let site = template.site_width / g;
    let longest: i64 = columns
        .iter()
        .map(|c| spacing(dims, c, false, c, true).max(spacing(dims, c, false, c, false)))
        .sum::<i64>()
        + 2 * columns.iter().map(|c| edge_margin(dims, c)).max().unwrap()
        + template.sensitive_spacing * 2 * (cell.sensitive.len() as i64 + 1);
    let most_sites = unit(longest) / site + 2;
    let x_top = most_sites * site;

    let mut m = Model::new(&format!("{name}.place"));
    let sites = m.int("sites", 1, most_sites);
    let xs: Vec<usize> = (0..count).map(|i| m.int(&format!("x{i}"), 0, x_top)).collect();
    let flips: Vec<usize> = (0..count).map(|i| m.bool(&format!("flip{i}"))).collect();

    // cell sides
    for (i, c) in columns.iter().enumerate() {
        let margin = unit(edge_margin(dims, c));
        m.linear(&[(xs[i], 1)], margin, x_top, &[]);
        m.linear(&[(xs[i], 1), (sites, -site)], -x_top, -margin, &[]);
    }

    // order: a circuit through the columns and one end node
    let end = count;
    let mut arcs = Vec::new();
    for i in 0..count {
        let first = m.bool(&format!("first{i}"));
        let last = m.bool(&format!("last{i}"));
        arcs.push((end, i, Lit::Pos(first)));
        arcs.push((i, end, Lit::Pos(last)));
        for j in 0..count {
            if i == j {
                continue;
            }
            let next = m.bool(&format!("next{i}_{j}"));
            arcs.push((i, j, Lit::Pos(next)));
            for fa in [false, true] {
                for fb in [false, true] {
                    let d = unit(spacing(dims, &columns[i], fa, &columns[j], fb));
                    let la = if fa { Lit::Pos(flips[i]) } else { Lit::Neg(flips[i]) };
                    let lb = if fb { Lit::Pos(flips[j]) } else { Lit::Neg(flips[j]) };
                    m.linear(&[(xs[j], 1), (xs[i], -1)], d, x_top, &[Lit::Pos(next), la, lb]);
                }
            }
        }
    }
    m.circuit(&arcs);

    // sensitive pairs
    let mut diffusions: BTreeMap<&str, Vec<Diffusion>> = BTreeMap::new();
    for (i, c) in columns.iter().enumerate() {
        for channel in CHANNELS {
            if let Some(f) = c.finger(channel) {
                for (side, net) in [(-1, &f.left), (1, &f.right)] {
                    diffusions.entry(net.as_str()).or_default().push(Diffusion { column: i, channel, side, w: f.w });
                }
            }
        }
    }
    let extent = dims.cnt_to_gate + dims.cnt / 2;
    for [a, b] in &cell.sensitive {
        for da in diffusions.get(a.as_str()).into_iter().flatten() {
            for db in diffusions.get(b.as_str()).into_iter().flatten() {
                let dy = if da.channel == db.channel {
                    0
                } else {
                    let (n, p) = if da.channel == Channel::N { (da, db) } else { (db, da) };
                    finger_span(template, Channel::P, p.w).0 - finger_span(template, Channel::N, n.w).1
                };
                let s = template.sensitive_spacing;
                if dy >= s {
                    continue;
                }
                let dx = ((s * s - dy * dy) as f64).sqrt().ceil() as i64 + 2 * extent;
                let d = unit(dx);
                let ca = dims.contact_offset(columns[da.column].half_gate());
                let cb = dims.contact_offset(columns[db.column].half_gate());
                // position = x + side c - 2 side c flip, in grid units
                let (sa, sb) = (da.side * unit(ca), db.side * unit(cb));
                let order = m.bool(&format!("apart_{a}_{b}"));
                let mut terms = vec![(xs[da.column], 1), (flips[da.column], -2 * sa), (xs[db.column], -1), (flips[db.column], 2 * sb)];
                merge(&mut terms);
                let constant = sa - sb;
                m.linear(&terms, d - constant, 4 * x_top, &[Lit::Pos(order)]);
                m.linear(&terms, -4 * x_top, -d - constant, &[Lit::Neg(order)]);
            }
        }
    }

    let weight = (count as i64 + 1) * x_top + 1;
    let mut objective = vec![(sites, weight)];
    objective.extend(xs.iter().map(|&x| (x, 1)));
    m.minimise(&objective);

    let reply: Reply = solver.solve(&m, 30.0, &["OPTIMAL"])?;
    let mut order = Vec::new();
    let mut at = end;
    for _ in 0..count {
        let next = arcs
            .iter()
            .find(|(t, h, l)| *t == at && *h != end && reply.is(*l))
            .map(|a| a.1)
            .ok_or_else(|| format!("{name}: placement circuit is broken"))?;
        order.push(next);
        at = next;
    }
    let placed = order
        .into_iter()
        .map(|i| Placed { column: columns[i].clone(), x: reply.value(xs[i]) * g, flipped: reply.value(flips[i]) != 0 })
        .collect();
    let sites_used = reply.value(sites);
    Ok(Placement {
        placed,
        width: sites_used * template.site_width,
        status: reply.status.clone(),
        variables: reply.variables,
        constraints: reply.constraints,
        deterministic_time: reply.deterministic_time,
    })
}

fn merge(terms: &mut Vec<(usize, i64)>) {
    let mut merged: BTreeMap<usize, i64> = BTreeMap::new();
    for &(v, c) in terms.iter() {
        *merged.entry(v).or_insert(0) += c;
    }
    *terms = merged.into_iter().filter(|&(_, c)| c != 0).collect();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::{case, kit};
    use crate::solver::tests::solver;

    fn placed(name: &str, description: &str) -> Result<Placement, String> {
        let k = kit();
        let (netlist, cell) = case(name, description);
        let columns = columns(&netlist, &k.template, &k.dims).unwrap();
        place(name, &columns, &cell, &k.template, &k.dims, &solver(description))
    }

    #[test]
    fn spacings_by_hand() {
        // contacted shared junction 0.13 + 2 x 0.11 + 0.16, a break 2 x 0.405 + 0.21, one row only 0.405 + 0.07 + 0.065
        let k = kit();
        let (netlist, _) = case("two_inverters", "two_inverters");
        let c = columns(&netlist, &k.template, &k.dims).unwrap();
        let (a, b) = (&c[0], &c[1]);
        assert_eq!(spacing(&k.dims, a, true, b, false), 510);
        assert_eq!(spacing(&k.dims, a, false, b, false), 1020);
        let n_only = Column { gate: "A".into(), n: a.n.clone(), p: None };
        let p_only = Column { gate: "B".into(), n: None, p: b.p.clone() };
        assert_eq!(spacing(&k.dims, &n_only, false, &p_only, false), 540);
        assert_eq!(spacing(&k.dims, &p_only, false, &n_only, false), 540);
    }

    #[test]
    fn nand2_shares_and_flips() {
        let p = placed("nand2", "nand2").unwrap();
        assert_eq!(p.status, "OPTIMAL");
        assert_eq!(p.placed.len(), 2);
        // shared junctions in both rows: gates one contacted pitch apart, four sites
        assert_eq!(p.placed[1].x - p.placed[0].x, 510);
        assert_eq!(p.width / 480, 4);
        // MP1 is written drain-last, so one of the columns turns to share Y and VDD
        let (a, b) = (&p.placed[0], &p.placed[1]);
        let n_right = sides(a.column.n.as_ref().unwrap(), a.flipped).1;
        let n_left = sides(b.column.n.as_ref().unwrap(), b.flipped).0;
        let p_right = sides(a.column.p.as_ref().unwrap(), a.flipped).1;
        let p_left = sides(b.column.p.as_ref().unwrap(), b.flipped).0;
        assert_eq!((n_right, p_right), (n_left, p_left));
    }

    #[test]
    fn sensitive_pair_widens_the_cell() {
        let free = placed("two_inverters", "two_inverters").unwrap();
        let kept = placed("two_inverters", "two_inverters_sensitive").unwrap();
        assert_eq!(free.width / 480, 4);
        assert!(kept.width / 480 > free.width / 480, "{} sites with the pair, {} without", kept.width / 480, free.width / 480);
        // the outputs' diffusions stand at least 2.0 um apart, edge to edge
        let k = kit();
        let offset = k.dims.contact_offset(65);
        let extent = k.dims.cnt_to_gate + k.dims.cnt / 2;
        let at = |net: &str| -> Vec<i64> {
            kept.placed.iter().flat_map(|p| {
                let f = p.column.n.as_ref().unwrap();
                let (l, r) = sides(f, p.flipped);
                let mut xs = Vec::new();
                if l == net { xs.push(p.x - offset); }
                if r == net { xs.push(p.x + offset); }
                xs
            }).collect()
        };
        for y in at("Y") {
            for z in at("Z") {
                assert!((y - z).abs() - 2 * extent >= 2000, "Y at {y}, Z at {z}");
            }
        }
    }

    #[test]
    fn impossible_pair_fails_the_cell_named() {
        let err = placed("two_inverters", "one_device_pair").unwrap_err();
        assert!(err.contains("two_inverters.place") && err.contains("INFEASIBLE"), "{err}");
    }
}
