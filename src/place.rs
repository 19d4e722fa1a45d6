//! Fingers and the placement models.
//!
//! Each device becomes one or more fingers. Each row is a circuit over one node for each finger
//! and flip, whose arcs cost the least distance between gate centres, so the chosen arcs bound
//! the width from below, and the least width of each row is proven OPTIMAL. The order is then a
//! decision question in ascending width: both rows on one sequence of gate line positions, with
//! at least the shared gate lines that the cell states, whose first answer is taken. Where its
//! routing does not settle, the order is forbidden and the question asked again.

use crate::dims::Dims;
use crate::netlist::{CellFile, Channel, Netlist};
use crate::solver::{Lit, Model, Reply, Solve, Solver};
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet};

/// Deterministic limits of each width solve and each order question
pub const WIDTH_LIMIT: f64 = 60.0;
pub const ORDER_LIMIT: f64 = 60.0;
/// Orders tried at one width before one more site, and sites past the width of the first order
pub const ORDERS_A_WIDTH: usize = 2;
pub const EXTRA_SITES: i64 = 1;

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

/// Every device as equal fingers, each no wider than its region.
pub fn fingers(netlist: &Netlist, template: &Template, dims: &Dims) -> Result<Vec<(Channel, Finger)>, String> {
    let mut out = Vec::new();
    for d in &netlist.devices {
        let region = match d.channel {
            Channel::N => template.n_region,
            Channel::P => template.p_region,
        };
        let height = region.1 - region.0;
        let count = d.ng.max((d.w + height - 1) / height);
        if d.w % (count * dims.grid) != 0 {
            return Err(format!("{}: w {} nm does not split into {count} fingers on the grid", d.name, d.w));
        }
        let w = d.w / count;
        if w < dims.cnt + 2 * dims.activ_over_cnt {
            return Err(format!("{}: finger width {w} nm leaves no room for a contact", d.name));
        }
        for k in 0..count {
            let (left, right) = if k % 2 == 0 { (&d.source, &d.drain) } else { (&d.drain, &d.source) };
            out.push((
                d.channel,
                Finger {
                    device: if count > 1 { format!("{}.{k}", d.name) } else { d.name.clone() },
                    gate: d.gate.clone(),
                    left: left.clone(),
                    right: right.clone(),
                    w,
                    l: d.l,
                },
            ));
        }
    }
    Ok(out)
}

/// A finger alone in its column, for spacing within one row.
fn alone(channel: Channel, f: &Finger) -> Column {
    match channel {
        Channel::N => Column { gate: f.gate.clone(), n: Some(f.clone()), p: None },
        Channel::P => Column { gate: f.gate.clone(), n: None, p: Some(f.clone()) },
    }
}

/// Facing nets of a finger: (left, right), exchanged when the column is flipped.
pub fn sides(f: &Finger, flipped: bool) -> (&str, &str) {
    if flipped { (&f.right, &f.left) } else { (&f.left, &f.right) }
}

/// Least distances between gate centres, from the rule values.
pub struct Spacing<'a> {
    dims: &'a Dims,
    /// Nets on exactly two diffusions that are no port and no gate, whose shared junction needs no contact
    uncontacted: BTreeSet<String>,
}

impl<'a> Spacing<'a> {
    pub fn new(dims: &'a Dims, netlist: &Netlist, fingers: &[(Channel, Finger)]) -> Spacing<'a> {
        let mut count: BTreeMap<&str, usize> = BTreeMap::new();
        for (_, f) in fingers {
            *count.entry(&f.left).or_insert(0) += 1;
            *count.entry(&f.right).or_insert(0) += 1;
        }
        let gates: BTreeSet<&str> = fingers.iter().map(|(_, f)| f.gate.as_str()).collect();
        let uncontacted = count
            .into_iter()
            .filter(|&(net, n)| n == 2 && !gates.contains(net) && !netlist.ports.iter().any(|p| p == net))
            .map(|(net, _)| net.to_string())
            .collect();
        Spacing { dims, uncontacted }
    }

    /// Column a placed just left of column b. Without a contact between them, each gate still
    /// needs room for its own poly pad beside the other's line, a little more than Gat.b alone.
    pub fn between(&self, a: &Column, fa: bool, b: &Column, fb: bool) -> i64 {
        let dims = self.dims;
        let (ha, hb) = (a.half_gate(), b.half_gate());
        let mut least = (ha + dims.poly_space + hb).max(dims.poly_pad() / 2 + dims.poly_space + ha.max(hb));
        for channel in CHANNELS {
            let need = match (a.finger(channel), b.finger(channel)) {
                (Some(x), Some(y)) => {
                    let net = sides(x, fa).1;
                    if net != sides(y, fb).0 {
                        dims.activ_end(ha) + dims.activ_space + dims.activ_end(hb)
                    } else if self.uncontacted.contains(net) && x.w == y.w {
                        0
                    } else if self.uncontacted.contains(net) {
                        // the step between unequal widths stands Act.c past the wider gate and Gat.d off the other
                        ha + dims.activ_past_gate + dims.poly_to_activ + hb
                    } else {
                        ha + 2 * dims.cnt_to_gate + dims.cnt + hb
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
    pub fn margin(&self, c: &Column) -> i64 {
        let dims = self.dims;
        let h = c.half_gate();
        let activ = if c.n.is_some() || c.p.is_some() { dims.activ_end(h) } else { h };
        dims.up(activ + dims.activ_space / 2).max(dims.up(dims.poly_pad() / 2 + dims.poly_space / 2))
    }
}

/// A column at its gate centre, its fingers' sides as placed.
#[derive(Debug, Clone)]
pub struct Placed {
    pub column: Column,
    pub x: i64,
}

/// The closest diffusions of any sensitive pair as placed, in nm, with the pair and the two nets.
#[derive(Debug, Clone, PartialEq)]
pub struct Nearest {
    pub nm: f64,
    pub pair: String,
    pub nets: (String, String),
}

#[derive(Debug, Clone)]
pub struct Placement {
    pub placed: Vec<Placed>,
    pub width: i64,
    /// The least width without the sensitive pairs, which is what the spacing costs
    pub width_without_pairs: i64,
    pub solves: Vec<Solve>,
    pub nearest: Option<Nearest>,
}

/// Two finger sides of a sensitive pair and the least distance between their diffusion
/// centres, in grid units. The centre of a side is x + side k - 2 side k flip. Sides whose rows
/// alone keep them apart are only reported.
struct Apart {
    label: String,
    pair: String,
    nets: (String, String),
    ends: [(usize, i64, i64); 2],
    least: i64,
    across: bool,
    dy: i64,
    spaced: bool,
}

/// Everything the placement models share.
struct Problem {
    fingers: Vec<(Channel, Finger)>,
    rows: Vec<Vec<usize>>,
    costs: Vec<(usize, bool, usize, bool, i64)>,
    margins: Vec<i64>,
    apart: Vec<Apart>,
    /// Length of a contacted side's diffusion, in nm
    extent: i64,
    site: i64,
    grid: i64,
    x_top: i64,
}

impl Problem {
    fn new(netlist: &Netlist, cell: &CellFile, template: &Template, dims: &Dims) -> Result<Problem, String> {
        let fingers = fingers(netlist, template, dims)?;
        let spacing = Spacing::new(dims, netlist, &fingers);
        let g = dims.grid;
        let unit = |nm: i64| (nm + g - 1) / g;
        let count = fingers.len();
        let columns: Vec<Column> = fingers.iter().map(|(channel, f)| alone(*channel, f)).collect();
        let margins: Vec<i64> = columns.iter().map(|c| unit(spacing.margin(c))).collect();
        let rows: Vec<Vec<usize>> = CHANNELS.iter().map(|&ch| (0..count).filter(|&i| fingers[i].0 == ch).collect()).collect();

        // arc costs within each row, between (finger, flip) nodes
        let mut costs = Vec::new();
        for row in &rows {
            for &a in row {
                for &b in row {
                    if a == b {
                        continue;
                    }
                    for fa in [false, true] {
                        for fb in [false, true] {
                            costs.push((a, fa, b, fb, unit(spacing.between(&columns[a], fa, &columns[b], fb))));
                        }
                    }
                }
            }
        }

        // A side's diffusion runs from its gate edge outwards to where a contacted Activ ends.
        let extent = dims.activ_end(0);
        let reach: Vec<i64> = fingers.iter().map(|(_, f)| f.l / 2 + extent / 2).collect();
        let s = template.sensitive_spacing;
        let mut apart = Vec::new();
        for [a, b] in &cell.sensitive {
            let (ga, gb) = (cell.group(a), cell.group(b));
            let sides = |group: &[String]| -> Vec<(usize, i64)> {
                let mut out = Vec::new();
                for (i, (_, f)) in fingers.iter().enumerate() {
                    for (side, net) in [(-1, &f.left), (1, &f.right)] {
                        if group.contains(net) {
                            out.push((i, side));
                        }
                    }
                }
                out
            };
            for (fa, sa) in sides(&ga) {
                for (fb, sb) in sides(&gb) {
                    let (ca, cb) = (fingers[fa].0, fingers[fb].0);
                    let dy = if ca == cb {
                        0
                    } else {
                        let (n, p) = if ca == Channel::N { (fa, fb) } else { (fb, fa) };
                        finger_span(template, Channel::P, fingers[p].1.w).0 - finger_span(template, Channel::N, fingers[n].1.w).1
                    };
                    let dx = if dy >= s { 0 } else { ((s * s - dy * dy) as f64).sqrt().ceil() as i64 };
                    // a reach off the grid costs one more unit at each end
                    let off = (reach[fa] % g != 0) as i64 + (reach[fb] % g != 0) as i64;
                    let side_net = |f: usize, side: i64| if side < 0 { &fingers[f].1.left } else { &fingers[f].1.right };
                    apart.push(Apart {
                        label: format!("{a}_{b}"),
                        pair: format!("{a} {b}"),
                        nets: (side_net(fa, sa).clone(), side_net(fb, sb).clone()),
                        ends: [(fa, sa, reach[fa] / g), (fb, sb, reach[fb] / g)],
                        least: unit(dx + extent) + off,
                        across: ca != cb && dy < s,
                        dy,
                        spaced: dy < s,
                    });
                }
            }
        }

        let site = template.site_width / g;
        let widest = costs.iter().map(|c| c.4).chain(margins.iter().copied()).max().unwrap_or(0);
        let room = count as i64 * (widest + unit(s + extent)) + 2 * widest;
        let x_top = (room / site + 1) * site;
        Ok(Problem { fingers, rows, costs, margins, apart, extent, site, grid: g, x_top })
    }

    /// The model of the rows in `channels`, without an objective.
    fn model(&self, name: &str, channels: &[Channel]) -> (Model, usize) {
        let (site, x_top) = (self.site, self.x_top);
        let count = self.fingers.len();
        let included = |f: usize| channels.contains(&self.fingers[f].0);
        let mut m = Model::new(name);
        let sites = m.int("sites", 1, x_top / site);
        let xs: Vec<usize> = (0..count).map(|f| m.int(&format!("x{f}"), self.margins[f], x_top)).collect();
        let flips: Vec<usize> = (0..count).map(|f| m.bool(&format!("flip{f}"))).collect();
        for f in (0..count).filter(|&f| included(f)) {
            m.linear(&[(xs[f], 1), (sites, -site)], -x_top, -self.margins[f], &[]);
        }
        // A placement and its mirror image are one answer, so one finger keeps to the left half,
        // the first of the n-channel row wherever that row is in the model.
        if let Some(&f) = self.rows.iter().flatten().find(|&&f| included(f)) {
            m.linear(&[(xs[f], 2), (sites, -site)], -2 * x_top, 0, &[]);
        }

        // Each row is a circuit through one node of each finger and an end node. The chosen arcs
        // and margins add up to no more than the width, which gives the relaxation its bound.
        for (row, &channel) in self.rows.iter().zip(CHANNELS.iter()) {
            if row.is_empty() || !channels.contains(&channel) {
                continue;
            }
            let index: BTreeMap<usize, usize> = row.iter().enumerate().map(|(i, &f)| (f, i)).collect();
            let node = |f: usize, flipped: bool| 1 + 2 * index[&f] + flipped as usize;
            let mut arcs: Vec<(usize, usize, Lit)> = Vec::new();
            let mut width_terms: Vec<(usize, i64)> = vec![(sites, -site)];
            for &f in row {
                arcs.push((node(f, false), node(f, false), Lit::Pos(flips[f])));
                arcs.push((node(f, true), node(f, true), Lit::Neg(flips[f])));
                for flipped in [false, true] {
                    let first = m.bool(&format!("first{f}_{}", flipped as u8));
                    let last = m.bool(&format!("last{f}_{}", flipped as u8));
                    arcs.push((0, node(f, flipped), Lit::Pos(first)));
                    arcs.push((node(f, flipped), 0, Lit::Pos(last)));
                    width_terms.push((first, self.margins[f]));
                    width_terms.push((last, self.margins[f]));
                }
            }
            for &(a, fa, b, fb, d) in self.costs.iter().filter(|c| index.contains_key(&c.0)) {
                let next = m.bool(&format!("next{a}_{}_{b}_{}", fa as u8, fb as u8));
                arcs.push((node(a, fa), node(b, fb), Lit::Pos(next)));
                m.linear(&[(xs[b], 1), (xs[a], -1)], d, x_top, &[Lit::Pos(next)]);
                width_terms.push((next, d));
            }
            m.circuit(&arcs);
            m.linear(&width_terms, -2 * x_top * (count as i64 + 1), 0, &[]);
        }

        self.keep_apart(&mut m, &xs, &flips, &included);
        (m, sites)
    }

    /// Sensitive pairs, joined diffusions included
    fn keep_apart(&self, m: &mut Model, xs: &[usize], flips: &[usize], included: &dyn Fn(usize) -> bool) {
        let big = 8 * self.x_top;
        for apart in self.apart.iter().filter(|a| a.spaced) {
            let [(fa, sa, ka), (fb, sb, kb)] = apart.ends;
            if !included(fa) || !included(fb) {
                continue;
            }
            let mut terms = vec![(xs[fa], 1), (flips[fa], -2 * sa * ka), (xs[fb], -1), (flips[fb], 2 * sb * kb)];
            merge(&mut terms);
            let constant = sa * ka - sb * kb;
            let order = m.bool(&format!("apart_{}", apart.label));
            m.linear(&terms, apart.least - constant, big, &[Lit::Pos(order)]);
            m.linear(&terms, -big, -apart.least - constant, &[Lit::Neg(order)]);
        }
    }

    /// The order question at `sites`: both rows on one sequence of gate line positions, each
    /// position holding at most one finger of each row, and at least `shared_lines` positions
    /// whose two fingers share their gate net. A position's two fingers stand at one x, as one
    /// shared line or as two lines of other nets broken between the rows. The row with more
    /// fingers fills every position, so the other row's lines never stand a few tens of nm off
    /// them, where their gate contacts would find no room between the rows.
    fn order_model(&self, name: &str, sites: i64, shared_lines: usize) -> (Model, Slots) {
        let count = self.fingers.len();
        let top = sites * self.site;
        let positions = self.rows.iter().map(Vec::len).max().unwrap_or(0);
        let mut m = Model::new(name);
        let xs: Vec<usize> = (0..count).map(|f| m.int(&format!("x{f}"), self.margins[f], top - self.margins[f])).collect();
        let flips: Vec<usize> = (0..count).map(|f| m.bool(&format!("flip{f}"))).collect();
        let at: Vec<Vec<usize>> = (0..count).map(|f| (0..positions).map(|k| m.bool(&format!("at{f}_{k}"))).collect()).collect();
        let centre: Vec<usize> = (0..positions).map(|k| m.int(&format!("position{k}"), 0, top)).collect();
        for k in 1..positions {
            m.linear(&[(centre[k], 1), (centre[k - 1], -1)], 0, top, &[]);
        }
        for f in 0..count {
            m.linear(&at[f].iter().map(|&a| (a, 1)).collect::<Vec<_>>(), 1, 1, &[]);
            for k in 0..positions {
                m.linear(&[(xs[f], 1), (centre[k], -1)], 0, 0, &[Lit::Pos(at[f][k])]);
            }
        }
        let flipped = |f: usize, on: bool| if on { Lit::Pos(flips[f]) } else { Lit::Neg(flips[f]) };
        let cost: BTreeMap<(usize, bool, usize, bool), i64> = self.costs.iter().map(|&(a, fa, b, fb, d)| ((a, fa, b, fb), d)).collect();
        for (r, row) in self.rows.iter().enumerate().filter(|(_, row)| !row.is_empty()) {
            let spare = positions - row.len();
            let mut empty = Vec::new();
            for k in 0..positions {
                let terms: Vec<(usize, i64)> = row.iter().map(|&f| (at[f][k], 1)).collect();
                if spare == 0 {
                    m.linear(&terms, 1, 1, &[]);
                    continue;
                }
                let none = m.bool(&format!("empty{r}_{k}"));
                let mut terms = terms;
                terms.push((none, 1));
                m.linear(&terms, 1, 1, &[]);
                empty.push(none);
            }
            // neighbours in the row, past empty positions of its own
            for k in 0..positions {
                for l in k + 1..positions.min(k + 2 + spare) {
                    let between: Vec<Lit> = (k + 1..l).map(|e| Lit::Pos(empty[e])).collect();
                    for &a in row {
                        for &b in row.iter().filter(|&&b| b != a) {
                            for (fa, fb) in [(false, false), (false, true), (true, false), (true, true)] {
                                let mut when = vec![Lit::Pos(at[a][k]), Lit::Pos(at[b][l]), flipped(a, fa), flipped(b, fb)];
                                when.extend(between.iter().copied());
                                m.linear(&[(centre[l], 1), (centre[k], -1)], cost[&(a, fa, b, fb)], top, &when);
                            }
                        }
                    }
                }
            }
        }
        // shared lines: positions whose fingers have one gate net and length
        let mut lines = Vec::new();
        let key = |f: usize| (self.fingers[f].1.gate.clone(), self.fingers[f].1.l);
        let keys: BTreeSet<(String, i64)> = self.rows[0].iter().map(|&f| key(f)).filter(|k| self.rows[1].iter().any(|&g| key(g) == *k)).collect();
        for k in 0..positions {
            for gate in &keys {
                let line = m.bool(&format!("shared{k}_{}", gate.0));
                for row in &self.rows {
                    let mut terms: Vec<(usize, i64)> = row.iter().filter(|&&f| key(f) == *gate).map(|&f| (at[f][k], 1)).collect();
                    terms.push((line, -1));
                    m.linear(&terms, 0, 1, &[]);
                }
                lines.push((line, 1));
            }
        }
        m.linear(&lines, shared_lines as i64, positions as i64, &[]);
        self.keep_apart(&mut m, &xs, &flips, &|_| true);
        // a placement and its mirror image are one answer
        if let Some(&f) = self.rows.iter().flatten().next() {
            m.linear(&[(xs[f], 2)], 0, top, &[]);
        }
        (m, Slots { xs, flips, at })
    }
}

/// Variables of the order question
struct Slots {
    xs: Vec<usize>,
    flips: Vec<usize>,
    /// A literal for each finger at each gate line position
    at: Vec<Vec<usize>>,
}

/// The least width of a cell in sites, proven OPTIMAL, with its solves
struct Least {
    sites: i64,
    solves: Vec<Solve>,
}

/// Least width first. Where no sensitive pair reaches across, the rows are proven one at a time.
fn least_width(name: &str, problem: &Problem, solver: &Solver, role: &'static str) -> Result<Least, String> {
    let mut least = Least { sites: 1, solves: Vec::new() };
    let joint = problem.apart.iter().any(|a| a.across);
    let groups: Vec<(&str, Vec<Channel>)> =
        if joint { vec![("place", CHANNELS.to_vec())] } else { vec![("place_n", vec![Channel::N]), ("place_p", vec![Channel::P])] };
    for (suffix, channels) in &groups {
        let (mut m, sites) = problem.model(&format!("{name}.{suffix}"), channels);
        m.minimise(&[(sites, 1)]);
        let reply = solver.solve(&m, WIDTH_LIMIT, &["OPTIMAL"])?;
        least.sites = least.sites.max(reply.value(sites));
        least.solves.push(reply.record(&m.name, role));
    }
    Ok(least)
}

/// The largest number of shared gate lines that any width allows: a matching of n-channel and
/// p-channel fingers of one gate net and length, by augmenting paths.
fn most_shared(problem: &Problem) -> usize {
    let fingers = &problem.fingers;
    let candidates = |i: usize| -> Vec<usize> {
        problem.rows[1].iter().copied().filter(|&j| fingers[i].1.gate == fingers[j].1.gate && fingers[i].1.l == fingers[j].1.l).collect()
    };
    fn augment(i: usize, candidates: &dyn Fn(usize) -> Vec<usize>, seen: &mut BTreeSet<usize>, partner: &mut BTreeMap<usize, usize>) -> bool {
        for j in candidates(i) {
            if !seen.insert(j) {
                continue;
            }
            let free = match partner.get(&j) {
                None => true,
                Some(&k) => augment(k, candidates, seen, partner),
            };
            if free {
                partner.insert(j, i);
                return true;
            }
        }
        false
    }
    let mut partner = BTreeMap::new();
    problem.rows[0].iter().filter(|&&i| augment(i, &candidates, &mut BTreeSet::new(), &mut partner)).count()
}

/// Placement orders of one cell, each an answer to a decision question: an order at a given
/// width with at least the shared gate lines that the cell states. The widths are proven first.
pub struct Orders {
    name: String,
    problem: Problem,
    shared_lines: usize,
    /// Width in sites proven least, of the first order, and of the order asked for now
    least: i64,
    first: i64,
    sites: i64,
    at_this_width: usize,
    without: i64,
    /// Orders whose routing did not settle, each as the literals of its fingers' positions
    forbidden: Vec<Vec<usize>>,
    last: Option<(Reply, Slots)>,
    pub solves: Vec<Solve>,
    pub tried: Vec<i64>,
}

impl Orders {
    /// Proves the least width with and without the sensitive pairs, then finds the first order,
    /// asking in ascending width from the least.
    pub fn first(name: &str, netlist: &Netlist, cell: &CellFile, template: &Template, dims: &Dims, solver: &Solver) -> Result<(Orders, Placement), String> {
        let problem = Problem::new(netlist, cell, template, dims)?;
        if problem.fingers.is_empty() {
            return Err(format!("{name}: no devices to place"));
        }
        let shared_lines = cell.shared_lines.ok_or_else(|| format!("{name}: no shared_lines stated"))?;
        let most = most_shared(&problem);
        if shared_lines > most {
            return Err(format!("{name}: no width holds {shared_lines} shared gate lines, the gate nets allow {most} at most"));
        }
        let Least { sites: least, mut solves } = least_width(name, &problem, solver, "width")?;
        let mut without = least;
        if problem.apart.iter().any(|a| a.spaced) {
            let free = CellFile { sensitive: Vec::new(), ..cell.clone() };
            let free = least_width(&format!("{name}.free"), &Problem::new(netlist, &free, template, dims)?, solver, "width without pairs")?;
            without = free.sites;
            solves.extend(free.solves);
        }
        let top = problem.x_top / problem.site;
        let mut orders = Orders {
            name: name.to_string(),
            problem,
            shared_lines,
            least,
            first: least,
            sites: least,
            at_this_width: 0,
            without,
            forbidden: Vec::new(),
            last: None,
            solves,
            tried: Vec::new(),
        };
        while orders.sites <= top {
            if let Some(placement) = orders.ask(solver)? {
                orders.first = orders.sites;
                return Ok((orders, placement));
            }
            orders.sites += 1;
        }
        Err(format!("{name}: no order with {shared_lines} shared gate lines up to {top} sites"))
    }

    /// Forbids the last order, whose routing did not settle, and asks for another: at most
    /// ORDERS_A_WIDTH a width, and at most EXTRA_SITES past the width of the first order.
    pub fn again(&mut self, solver: &Solver) -> Result<Option<Placement>, String> {
        if let Some((reply, v)) = &self.last {
            let chosen = v.at.iter().flatten().copied().filter(|&var| reply.value(var) != 0);
            self.forbidden.push(chosen.collect());
        }
        loop {
            if self.at_this_width >= ORDERS_A_WIDTH {
                self.sites += 1;
                self.at_this_width = 0;
            }
            if self.sites > self.first + EXTRA_SITES {
                return Ok(None);
            }
            match self.ask(solver)? {
                Some(placement) => return Ok(Some(placement)),
                None => self.at_this_width = ORDERS_A_WIDTH,
            }
        }
    }

    pub fn first_sites(&self) -> i64 {
        self.first
    }

    /// The solves so far, for a cell that fails after placement
    pub fn summary(&self) -> String {
        let seconds: f64 = self.solves.iter().map(|s| s.deterministic_time).sum();
        format!(
            "{} solves of placement, {seconds:.1} deterministic s, least width {} sites and {} without the sensitive pairs, {} shared gate lines asked",
            self.solves.len(),
            self.least,
            self.without,
            self.shared_lines
        )
    }

    /// One decision question at the current width; None where it is INFEASIBLE.
    fn ask(&mut self, solver: &Solver) -> Result<Option<Placement>, String> {
        let problem = &self.problem;
        let attempt = self.at_this_width + 1;
        let (mut m, v) = problem.order_model(&format!("{}.order_{}_{attempt}", self.name, self.sites), self.sites, self.shared_lines);
        // An order is the finger at each position, flips left out, so one finger turned is no new order.
        for order in &self.forbidden {
            m.clause(&order.iter().map(|&var| Lit::Neg(var)).collect::<Vec<_>>());
        }
        // the models differ only in their width and forbidden orders, so the last answer is a whole start
        if let Some((reply, _)) = &self.last {
            for var in 0..reply.values.len() {
                m.hint(var, reply.value(var));
            }
        }
        let reply = solver.solve(&m, ORDER_LIMIT, &["OPTIMAL", "FEASIBLE", "INFEASIBLE"])?;
        self.solves.push(reply.record(&m.name, "order"));
        if reply.status == "INFEASIBLE" {
            return Ok(None);
        }
        self.at_this_width += 1;
        self.tried.push(self.sites);
        let site = problem.site * problem.grid;
        let answer = Answer::compact(problem, &reply, &v, self.sites).map_err(|why| format!("{}: {why}", self.name))?;
        let placement = Placement {
            placed: decode(&answer, &problem.fingers, problem.grid),
            width: self.sites * site,
            width_without_pairs: self.without * site,
            solves: self.solves.clone(),
            nearest: nearest(problem, &answer),
        };
        self.last = Some((reply, v));
        Ok(Some(placement))
    }
}

/// An order as placed: gate centres in grid units, flips and the chosen shared lines.
struct Answer {
    x: Vec<i64>,
    flip: Vec<bool>,
    shared: Vec<(usize, usize)>,
}

impl Answer {
    /// The solver's order with every gate centre as far left as the arcs it chose, the shared
    /// lines, the margins and the sensitive pairs on the sides it chose allow. A decision question
    /// leaves the slack anywhere, and a junction stretched across it would only add diffusion.
    fn compact(problem: &Problem, reply: &Reply, v: &Slots, sites: i64) -> Result<Answer, String> {
        let count = problem.fingers.len();
        let flip: Vec<bool> = v.flips.iter().map(|&f| reply.value(f) != 0).collect();
        let found: Vec<i64> = v.xs.iter().map(|&x| reply.value(x)).collect();
        let position: Vec<usize> = v.at.iter().map(|at| at.iter().position(|&a| reply.value(a) != 0).unwrap_or(0)).collect();
        let cost: BTreeMap<(usize, bool, usize, bool), i64> = problem.costs.iter().map(|&(a, fa, b, fb, d)| ((a, fa, b, fb), d)).collect();
        let mut by_position: Vec<usize> = (0..count).collect();
        by_position.sort_by_key(|&f| (position[f], problem.fingers[f].0));
        // x[b] >= x[a] + d for each (a, b, d): row neighbours, positions in order, and one x a position
        let mut after: Vec<(usize, usize, i64)> = Vec::new();
        for row in &problem.rows {
            let mut mine: Vec<usize> = row.clone();
            mine.sort_by_key(|&f| position[f]);
            for pair in mine.windows(2) {
                let (a, b) = (pair[0], pair[1]);
                after.push((a, b, cost[&(a, flip[a], b, flip[b])]));
            }
        }
        for pair in by_position.windows(2) {
            let (a, b) = (pair[0], pair[1]);
            after.push((a, b, 0));
            if position[a] == position[b] {
                after.push((b, a, 0));
            }
        }
        let shared: Vec<(usize, usize)> = by_position
            .windows(2)
            .map(|pair| (pair[0], pair[1]))
            .filter(|&(a, b)| position[a] == position[b] && problem.fingers[a].1.gate == problem.fingers[b].1.gate && problem.fingers[a].1.l == problem.fingers[b].1.l)
            .collect();
        // Sensitive diffusions keep the distance that the answer gave them, up to sensitive_spacing,
        // so moving left neither closes a pair nor opens one that the model left too close.
        for apart in problem.apart.iter().filter(|a| a.spaced) {
            let [(fa, sa, ka), (fb, sb, kb)] = apart.ends;
            let offset = |f: usize, side: i64, k: i64| side * k * (1 - 2 * flip[f] as i64);
            let (oa, ob) = (offset(fa, sa, ka), offset(fb, sb, kb));
            let apart_now = found[fa] + oa - found[fb] - ob;
            let kept = apart.least.min(apart_now.abs());
            if apart_now >= 0 {
                after.push((fb, fa, kept + ob - oa));
            } else {
                after.push((fa, fb, kept + oa - ob));
            }
        }
        let top = problem.site * sites;
        let mut x = problem.margins.clone();
        for _ in 0..=count {
            let mut moved = false;
            for &(a, b, d) in &after {
                if x[b] < x[a] + d {
                    x[b] = x[a] + d;
                    moved = true;
                }
            }
            if !moved {
                if let Some(f) = (0..count).find(|&f| x[f] > top - problem.margins[f]) {
                    return Err(format!("finger {} moved past the cell side", problem.fingers[f].1.device));
                }
                return Ok(Answer { x, flip, shared });
            }
        }
        Err("the placement's spacing constraints form a cycle".to_string())
    }
}

/// Each side's diffusion runs for the contacted extent beyond its gate edge, as the model has it.
fn nearest(problem: &Problem, answer: &Answer) -> Option<Nearest> {
    let centre = |(f, side, k): (usize, i64, i64)| answer.x[f] + side * k * (1 - 2 * answer.flip[f] as i64);
    let mut best: Option<Nearest> = None;
    for apart in &problem.apart {
        let [a, b] = apart.ends;
        let gap = ((centre(a) - centre(b)).abs() * problem.grid - problem.extent).max(0);
        let nm = (gap as f64).hypot(apart.dy as f64);
        if best.as_ref().is_none_or(|n| nm < n.nm) {
            best = Some(Nearest { nm, pair: apart.pair.clone(), nets: apart.nets.clone() });
        }
    }
    best
}

/// Columns in x order, each finger turned as placed.
fn decode(answer: &Answer, fingers: &[(Channel, Finger)], g: i64) -> Vec<Placed> {
    let turned = |f: usize| -> Column {
        let (channel, finger) = &fingers[f];
        let mut finger = finger.clone();
        if answer.flip[f] {
            std::mem::swap(&mut finger.left, &mut finger.right);
        }
        alone(*channel, &finger)
    };
    let mut placed = Vec::new();
    let mut taken = vec![false; fingers.len()];
    for &(i, j) in &answer.shared {
        let p = turned(j).p;
        placed.push(Placed { column: Column { p, ..turned(i) }, x: answer.x[i] * g });
        taken[i] = true;
        taken[j] = true;
    }
    for f in 0..fingers.len() {
        if !taken[f] {
            placed.push(Placed { column: turned(f), x: answer.x[f] * g });
        }
    }
    placed.sort_by_key(|p| (p.x, p.column.p.is_some()));
    placed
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
        Orders::first(name, &netlist, &cell, &k.template, &k.dims, &solver(description)).map(|(_, p)| p)
    }

    fn fingers_of(name: &str) -> (crate::cell::tests::Kit, Netlist, Vec<(Channel, Finger)>) {
        let k = kit();
        let (netlist, _) = case(name, name);
        let f = fingers(&netlist, &k.template, &k.dims).unwrap();
        (k, netlist, f)
    }

    fn status(p: &Placement) -> Vec<&str> {
        p.solves.iter().map(|s| s.status.as_str()).collect()
    }

    #[test]
    fn spacings_by_hand() {
        // contacted shared junction 0.13 + 2 x 0.11 + 0.16, a break 2 x 0.405 + 0.21, one row only 0.405 + 0.07 + 0.065
        let (k, netlist, f) = fingers_of("two_inverters");
        let spacing = Spacing::new(&k.dims, &netlist, &f);
        let column = |i: usize, j: usize| Column { gate: f[i].1.gate.clone(), n: Some(f[i].1.clone()), p: Some(f[j].1.clone()) };
        let (a, b) = (&column(0, 1), &column(2, 3));
        assert_eq!((a.gate.as_str(), b.gate.as_str()), ("A", "B"));
        assert_eq!(spacing.between(a, true, b, false), 510);
        assert_eq!(spacing.between(a, false, b, false), 1020);
        let n_only = Column { gate: "A".into(), n: a.n.clone(), p: None };
        let p_only = Column { gate: "B".into(), n: None, p: b.p.clone() };
        assert_eq!(spacing.between(&n_only, false, &p_only, false), 540);
        assert_eq!(spacing.between(&p_only, false, &n_only, false), 540);
    }

    #[test]
    fn uncontacted_junction_by_hand() {
        // nand2's mid joins MN0 and MN1 alone: a pad of 0.30 and Gat.b beside a 0.13 line, 0.15 + 0.18 + 0.065
        let (k, netlist, f) = fingers_of("nand2");
        let spacing = Spacing::new(&k.dims, &netlist, &f);
        let n = |i: usize| Column { gate: f[i].1.gate.clone(), n: Some(f[i].1.clone()), p: None };
        // MN0 is Y A mid, facing mid on its left, and MN1 is mid B VSS, facing VSS on its left
        assert_eq!(spacing.between(&n(1), false, &n(0), false), 395);
        assert_eq!(spacing.between(&n(0), true, &n(1), true), 395);
        // the other order faces Y with VSS, a break
        assert_eq!(spacing.between(&n(0), false, &n(1), false), 1020);
        // MN1 narrower: the Activ step stands Act.c 0.23 past MN0's gate and Gat.d 0.07 off MN1's, 0.065 + 0.23 + 0.07 + 0.065
        let narrow = |i: usize, w: i64| {
            let mut c = n(i);
            c.n.as_mut().unwrap().w = w;
            c
        };
        assert_eq!(spacing.between(&narrow(1, 500), false, &n(0), false), 430);
        assert_eq!(spacing.between(&n(0), true, &narrow(1, 500), true), 430);
    }

    #[test]
    fn nand2_shares_and_flips() {
        let p = placed("nand2", "nand2").unwrap();
        assert_eq!(status(&p), ["OPTIMAL", "OPTIMAL", "OPTIMAL"]);
        assert_eq!(p.placed.len(), 2);
        // shared junctions in both rows: gates one contacted pitch apart, four sites
        assert_eq!(p.placed[1].x - p.placed[0].x, 510);
        assert_eq!(p.width / 480, 4);
        // MP1 is written drain-last, so one of the columns turns to share Y and VDD
        let (a, b) = (&p.placed[0].column, &p.placed[1].column);
        let right = |f: &Option<Finger>| f.as_ref().unwrap().right.clone();
        let left = |f: &Option<Finger>| f.as_ref().unwrap().left.clone();
        assert_eq!((right(&a.n), right(&a.p)), (left(&b.n), left(&b.p)));
    }

    /// Diffusion intervals of a net in one channel: from the gate edge outwards by the contacted Activ end.
    fn diffusions(p: &Placement, channel: Channel, net: &str, reach: i64) -> Vec<(i64, i64)> {
        let mut out = Vec::new();
        for placed in &p.placed {
            let Some(f) = placed.column.finger(channel) else { continue };
            let h = f.l / 2;
            let (l, r) = (&f.left, &f.right);
            if l == net {
                out.push((placed.x - h - reach, placed.x - h));
            }
            if r == net {
                out.push((placed.x + h, placed.x + h + reach));
            }
        }
        out
    }

    fn gap(a: (i64, i64), b: (i64, i64)) -> i64 {
        (b.0 - a.1).max(a.0 - b.1)
    }

    #[test]
    fn sensitive_pair_widens_the_cell() {
        let free = placed("two_inverters", "two_inverters").unwrap();
        let kept = placed("two_inverters", "two_inverters_sensitive").unwrap();
        assert_eq!(free.width / 480, 4);
        assert!(kept.width / 480 > free.width / 480, "{} sites with the pair, {} without", kept.width / 480, free.width / 480);
        assert_eq!((kept.width_without_pairs, free.width_without_pairs), (free.width, free.width));
        // the outputs' diffusions stand at least 2.0 um apart in each row
        let reach = kit().dims.activ_end(0);
        for channel in CHANNELS {
            for y in diffusions(&kept, channel, "Y", reach) {
                for z in diffusions(&kept, channel, "Z", reach) {
                    assert!(gap(y, z) >= 2000, "{channel:?}: Y at {y:?}, Z at {z:?}");
                }
            }
        }
        let nearest = kept.nearest.unwrap();
        assert!(nearest.nm >= 2000.0 && nearest.pair == "Y Z", "{nearest:?}");
        assert!(free.nearest.is_none());
    }

    #[test]
    fn impossible_pair_fails_the_cell_named() {
        let err = placed("two_inverters", "one_device_pair").unwrap_err();
        assert!(err.contains("two_inverters.place") && err.contains("INFEASIBLE"), "{err}");
    }

    /// Least width of one row by exhaustive search over orders and flips (Held and Karp), without sensitive pairs.
    fn least_row_width(row: &[(Channel, Finger)], spacing: &Spacing) -> i64 {
        let columns: Vec<Column> = row.iter().map(|(c, f)| alone(*c, f)).collect();
        let count = columns.len();
        let full = (1usize << count) - 1;
        let mut best = vec![i64::MAX; (full + 1) * count * 2];
        let at = |set: usize, last: usize, flip: usize| (set * count + last) * 2 + flip;
        for c in 0..count {
            for flip in 0..2 {
                best[at(1 << c, c, flip)] = spacing.margin(&columns[c]);
            }
        }
        for set in 1..=full {
            for last in (0..count).filter(|&c| set & (1 << c) != 0) {
                for flip in 0..2 {
                    let here = best[at(set, last, flip)];
                    if here == i64::MAX {
                        continue;
                    }
                    for next in (0..count).filter(|&c| set & (1 << c) == 0) {
                        for nf in 0..2 {
                            let d = here + spacing.between(&columns[last], flip == 1, &columns[next], nf == 1);
                            let slot = &mut best[at(set | (1 << next), next, nf)];
                            *slot = (*slot).min(d);
                        }
                    }
                }
            }
        }
        (0..count)
            .flat_map(|c| (0..2).map(move |flip| (c, flip)))
            .map(|(c, flip)| best[at(full, c, flip)].saturating_add(spacing.margin(&columns[c])))
            .min()
            .unwrap()
    }

    #[test]
    fn thirteen_columns_at_the_searched_width() {
        // 11 uncontacted junctions of 0.395 um, VSS shared at 0.51 um and two margins of 0.51 um
        // make 5.875 um, so 13 sites; the search over all orders agrees
        let (k, netlist, f) = fingers_of("two_chains");
        let spacing = Spacing::new(&k.dims, &netlist, &f);
        assert_eq!(f.len(), 13);
        assert_eq!(least_row_width(&f, &spacing), 5875);
        let free = placed("two_chains", "two_chains").unwrap();
        assert_eq!(status(&free)[..2], ["OPTIMAL", "OPTIMAL"]);
        assert_eq!(free.width, 13 * 480);
    }

    #[test]
    fn thirteen_columns_with_a_pair_by_hand() {
        // Sharing VSS leaves a1 and b1 0.98 um apart between centres against 2.34 um, and closing
        // that costs 1.36 um more (7.235 um, 16 sites). Breaking between the chains instead costs
        // 1.02 um for 0.395 um: 6.385 um, 14 sites.
        let p = placed("two_chains", "two_chains_sensitive").unwrap();
        assert_eq!(status(&p)[..2], ["OPTIMAL", "OPTIMAL"]);
        assert_eq!((p.width, p.width_without_pairs), (14 * 480, 13 * 480));
        let reach = kit().dims.activ_end(0);
        for a in diffusions(&p, Channel::N, "a1", reach) {
            for b in diffusions(&p, Channel::N, "b1", reach) {
                assert!(gap(a, b) >= 2000, "a1 at {a:?}, b1 at {b:?}");
            }
        }
    }

    fn crossed(shared_lines: usize) -> Result<Placement, String> {
        let k = kit();
        let (netlist, cell) = case("crossed_stacks", "crossed_stacks");
        let cell = CellFile { shared_lines: Some(shared_lines), ..cell };
        let name = format!("crossed_{shared_lines}");
        Orders::first(&name, &netlist, &cell, &k.template, &k.dims, &solver(&name)).map(|(_, p)| p)
    }

    fn shared(p: &Placement) -> usize {
        p.placed.iter().filter(|c| c.column.n.is_some() && c.column.p.is_some()).count()
    }

    #[test]
    fn shared_lines_that_the_least_width_cannot_hold_move_wider() {
        let one = crossed(1).unwrap();
        let all = crossed(3).unwrap();
        println!("{} sites for one shared line, {} for three", one.width / 480, all.width / 480);
        assert!(shared(&one) >= 1 && shared(&all) == 3);
        assert!(all.width > one.width && one.width == one.width_without_pairs);
        let questions: Vec<&Solve> = all.solves.iter().filter(|s| s.role == "order").collect();
        assert!(questions.len() >= 2);
        assert!(questions[..questions.len() - 1].iter().all(|s| s.status == "INFEASIBLE"), "{questions:?}");
    }

    #[test]
    fn shared_lines_that_no_width_holds_fail_named() {
        let err = crossed(4).unwrap_err();
        assert!(err.contains("no width holds 4 shared gate lines, the gate nets allow 3 at most"), "{err}");
    }
}
