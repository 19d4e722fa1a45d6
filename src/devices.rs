//! Activ, poly and contact stacks of a placed cell.

use crate::dims::Dims;
use crate::geom::Rect;
use crate::netlist::{CellFile, Channel, Netlist};
use crate::place::{finger_span, Nearest, Placement, CHANNELS};
use crate::template::Template;
use std::collections::BTreeMap;

#[derive(Debug, Clone)]
pub struct GateLine {
    pub net: String,
    pub x: i64,
    pub half: i64,
    pub rect: Rect,
}

#[derive(Debug, Clone)]
pub struct DiffusionColumn {
    pub channel: Channel,
    pub x: i64,
    pub net: String,
    pub contacts: Vec<Rect>,
    /// Metal1 over the contacts, reaching the nearest track
    pub stack: Option<Rect>,
}

#[derive(Debug, Clone, Default)]
pub struct Devices {
    pub activ: Vec<(Channel, Rect)>,
    pub gates: Vec<GateLine>,
    pub diffusions: Vec<DiffusionColumn>,
    /// Activ on either side of each gate, with its net
    pub sides: Vec<(String, Rect)>,
}

impl Devices {
    /// The closest diffusions of any sensitive pair as drawn, joined diffusions included.
    pub fn nearest(&self, cell: &CellFile) -> Option<Nearest> {
        let mut best: Option<Nearest> = None;
        for [a, b] in &cell.sensitive {
            let (ga, gb) = (cell.group(a), cell.group(b));
            for (na, ra) in self.sides.iter().filter(|(n, _)| ga.contains(n)) {
                for (nb, rb) in self.sides.iter().filter(|(n, _)| gb.contains(n)) {
                    let nm = ra.gap(rb);
                    if best.as_ref().is_none_or(|n| nm < n.nm) {
                        best = Some(Nearest { nm, pair: format!("{a} {b}"), nets: (na.clone(), nb.clone()) });
                    }
                }
            }
        }
        best
    }
}

pub fn build(placement: &Placement, netlist: &Netlist, template: &Template, dims: &Dims) -> Result<Devices, String> {
    let mut out = Devices::default();
    let placed = &placement.placed;
    let gate_nets: Vec<&str> = placed.iter().map(|p| p.column.gate.as_str()).collect();
    let mut raw: Vec<(Channel, i64, String, bool, (i64, i64))> = Vec::new();
    for (k, p) in placed.iter().enumerate() {
        let half = p.column.half_gate();
        let mut bottom = i64::MAX;
        let mut top = i64::MIN;
        for channel in CHANNELS {
            let Some(f) = p.column.finger(channel) else { continue };
            let (left, right) = (f.left.as_str(), f.right.as_str());
            let span = finger_span(template, channel, f.w);
            bottom = bottom.min(span.0 - dims.end_cap);
            top = top.max(span.1 + dims.end_cap);
            // neighbours in this row, past columns of the other row
            let prev = placed[..k]
                .iter()
                .rev()
                .find_map(|q| q.column.finger(channel).map(|g| (q, g)))
                .filter(|(_, g)| g.right == left);
            let next = placed[k + 1..]
                .iter()
                .find_map(|q| q.column.finger(channel).map(|g| (q, g)))
                .filter(|(_, g)| g.left == right);
            // the wider of two fingers on one junction keeps Act.c past its own gate
            let past = dims.activ_past_gate + half;
            let x0 = match prev {
                Some((q, g)) if g.w < f.w => middle(q.x, p.x, dims).min(p.x - past),
                Some((q, _)) => middle(q.x, p.x, dims),
                None => p.x - dims.activ_end(half),
            };
            let x1 = match next {
                Some((q, g)) if g.w < f.w => middle(q.x, p.x, dims).max(p.x + past),
                Some((q, _)) => middle(q.x, p.x, dims),
                None => p.x + dims.activ_end(half),
            };
            out.activ.push((channel, Rect::new(x0, span.0, x1, span.1)));
            out.sides.push((left.to_string(), Rect::new(x0, span.0, p.x - half, span.1)));
            out.sides.push((right.to_string(), Rect::new(p.x + half, span.0, x1, span.1)));
            if prev.is_none() {
                raw.push((channel, p.x - dims.contact_offset(half), left.to_string(), false, span));
            }
            match next {
                Some((q, g)) => {
                    let other = finger_span(template, channel, g.w);
                    let overlap = (span.0.max(other.0), span.1.min(other.1));
                    raw.push((channel, middle(q.x, p.x, dims), right.to_string(), true, overlap));
                }
                None => raw.push((channel, p.x + dims.contact_offset(half), right.to_string(), false, span)),
            }
        }
        out.gates.push(GateLine {
            net: p.column.gate.clone(),
            x: p.x,
            half,
            rect: Rect::new(p.x - half, bottom, p.x + half, top),
        });
    }
    let mut columns_of: BTreeMap<&str, usize> = BTreeMap::new();
    for r in &raw {
        *columns_of.entry(r.2.as_str()).or_insert(0) += 1;
    }
    for (channel, x, net, shared, span) in &raw {
        let internal = *shared
            && columns_of[net.as_str()] == 1
            && !netlist.ports.contains(net)
            && !gate_nets.contains(&net.as_str());
        let mut column = DiffusionColumn {
            channel: *channel,
            x: *x,
            net: net.clone(),
            contacts: Vec::new(),
            stack: None,
        };
        if !internal {
            column.contacts = contacts(*x, *span, dims)
                .ok_or_else(|| format!("{}: diffusion of {net} at x {x} nm is too narrow for a contact", netlist.name))?;
            column.stack = Some(stack(&column.contacts, *channel, template, dims)?);
        }
        out.diffusions.push(column);
    }
    Ok(out)
}

/// The junction between two gates, on the grid where the gates stand an odd number of grid steps apart.
fn middle(a: i64, b: i64, dims: &Dims) -> i64 {
    (a + b) / 2 / dims.grid * dims.grid
}

/// A centred column of contacts inside the Activ span.
fn contacts(x: i64, span: (i64, i64), dims: &Dims) -> Option<Vec<Rect>> {
    let room = span.1 - span.0 - 2 * dims.activ_over_cnt;
    let pitch = dims.cnt + dims.cnt_space;
    let count = (room + dims.cnt_space) / pitch;
    if count < 1 {
        return None;
    }
    let used = count * pitch - dims.cnt_space;
    let first = span.0 + dims.activ_over_cnt + (room - used) / 2 / dims.grid * dims.grid;
    Some(
        (0..count)
            .map(|i| {
                let y = first + i * pitch;
                Rect::new(x - dims.cnt / 2, y, x + dims.cnt / 2, y + dims.cnt)
            })
            .collect(),
    )
}

/// Metal1 over a contact column, stretched to the nearest track towards the middle of the cell.
fn stack(contacts: &[Rect], channel: Channel, template: &Template, dims: &Dims) -> Result<Rect, String> {
    let first = contacts.first().unwrap();
    let last = contacts.last().unwrap();
    let half = dims.stack_width() / 2;
    let mut y0 = first.y0 - dims.m1_endcap;
    let mut y1 = last.y1 + dims.m1_endcap;
    let wire = (dims.via + 2 * dims.m1_over_via).max(dims.m1_width) / 2;
    if !template.m1_tracks.iter().any(|&t| y0 <= t && t <= y1) {
        match channel {
            Channel::N => {
                let t = template.m1_tracks.iter().find(|&&t| t > y1).ok_or("no track above an n-channel stack")?;
                y1 = t + wire;
            }
            Channel::P => {
                let t = template.m1_tracks.iter().rev().find(|&&t| t < y0).ok_or("no track below a p-channel stack")?;
                y0 = t - wire;
            }
        }
    }
    Ok(Rect::new(first.x0 + first.width() / 2 - half, y0, first.x0 + first.width() / 2 + half, y1))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::{case, kit};
    use crate::place::{fingers, Column, Placed};

    #[test]
    fn wider_finger_keeps_act_c_past_its_gate() {
        // MN0 at 0.74 and MN1 at 0.50 share VSS 0.51 apart, whose middle is only 0.19 past MN0's gate
        let k = kit();
        let (netlist, _) = case("two_inverters", "two_inverters");
        let all = fingers(&netlist, &k.template, &k.dims).unwrap();
        let n = |device: &str| all.iter().find(|f| f.1.device == device).unwrap().1.clone();
        let mut narrow = n("MN1");
        narrow.w = 500;
        let mut wide = n("MN0");
        std::mem::swap(&mut wide.left, &mut wide.right);
        let placement = Placement {
            placed: vec![
                Placed { column: Column { gate: "A".into(), n: Some(wide), p: None }, x: 600 },
                Placed { column: Column { gate: "B".into(), n: Some(narrow), p: None }, x: 1110 },
            ],
            width: 1920,
            width_without_pairs: 1920,
            solves: Vec::new(),
            nearest: None,
        };
        let devices = build(&placement, &netlist, &k.template, &k.dims).unwrap();
        let wide_activ = devices.activ.iter().map(|a| a.1).find(|a| a.x0 < 600).unwrap();
        let narrow_activ = devices.activ.iter().map(|a| a.1).find(|a| a.x0 > 600).unwrap();
        assert_eq!(wide_activ.x1, 600 + 65 + 230);
        assert_eq!(narrow_activ.x0, 855);
        assert_eq!((wide_activ.height(), narrow_activ.height()), (740, 500));
        // the other order, narrow first, mirrors it
        let turned = |p: &Placed| {
            let mut column = p.column.clone();
            let f = column.n.as_mut().unwrap();
            std::mem::swap(&mut f.left, &mut f.right);
            Placed { column, x: 1710 - p.x }
        };
        let mirrored = Placement { placed: placement.placed.iter().rev().map(turned).collect(), ..placement };
        let devices = build(&mirrored, &netlist, &k.template, &k.dims).unwrap();
        let wide_activ = devices.activ.iter().map(|a| a.1).find(|a| a.x1 > 1110).unwrap();
        assert_eq!(wide_activ.x0, 1110 - 65 - 230);
    }

    #[test]
    fn nearest_sensitive_diffusions_in_both_orders() {
        // a to b 2.40 um along the row, a to c 1.20 um along and 1.60 um up, f joined to a 1.90 um from b
        let side = |net: &str, x: i64, y: i64| (net.to_string(), Rect::new(x, y, x + 340, y + 500));
        let devices = Devices {
            sides: vec![side("a", 0, 600), side("b", 2740, 600), side("c", 1540, 2700), side("f", 500, 600)],
            ..Devices::default()
        };
        let pair = |a: &str, b: &str| [a.to_string(), b.to_string()];
        for sensitive in [vec![pair("a", "b"), pair("a", "c")], vec![pair("c", "a"), pair("b", "a")]] {
            let cell = CellFile { sensitive, ..CellFile::default() };
            let nearest = devices.nearest(&cell).unwrap();
            assert_eq!(nearest.nm, 2000.0);
            assert!(nearest.pair.contains('a') && nearest.pair.contains('c'), "{}", nearest.pair);
        }
        let joined = CellFile {
            sensitive: vec![pair("a", "b")],
            joined: [("a".to_string(), vec!["f".to_string()])].into(),
            ..CellFile::default()
        };
        let nearest = devices.nearest(&joined).unwrap();
        assert_eq!((nearest.nm, nearest.nets.clone()), (1900.0, ("f".to_string(), "b".to_string())));
        assert!(devices.nearest(&CellFile::default()).is_none());
    }
}
