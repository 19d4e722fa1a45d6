//! The hardening benches on an extracted latch, which signoff runs as command benches.
//!
//! signoff gives each run its corner's header, the extracted netlist and a folder. We add a strike
//! source on every node of interest to a copy of the extracted subcircuit, write the decks from
//! benches/harden/strike.sp, and run them on the pool of ngspice sessions of the characterisation.
//! A run writes the opposite value, then the value under test, closes the latch and strikes; its
//! figures come back as "@ name = value" lines and the bench prints its own as "name = value".

use crate::netlist::{CellFile, Netlist};
use crate::spice::{self, Session};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub tau_fall_ps: f64,
    pub tau_rise_ps: f64,
    pub edge_ps: f64,
    pub load_ff: f64,
    pub write_ns: f64,
    pub close_ns: f64,
    pub strike_after_ns: f64,
    pub strike_window_ns: f64,
    pub top_fc: f64,
    pub middle_fc: f64,
    pub resolution_fc: f64,
    pub hold_us: f64,
    pub hold_step_us: f64,
    pub edge_window_ns: f64,
    pub max_step_ps: f64,
}

impl Settings {
    pub fn load(path: &Path) -> Result<Settings, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let s: Settings = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        if !(s.tau_fall_ps > s.tau_rise_ps && s.tau_rise_ps > 0.0) || !(s.top_fc > s.middle_fc && s.middle_fc > s.resolution_fc && s.resolution_fc > 0.0) {
            return Err(format!("{}: the strike's time constants or the search's charges are out of order", path.display()));
        }
        Ok(s)
    }

    fn strike_at(&self) -> f64 {
        (self.close_ns + self.strike_after_ns) * 1e-9
    }

    /// The source's amplitude for a charge, whose integral over the double exponential is that charge
    pub fn amplitude(&self, charge_fc: f64) -> f64 {
        charge_fc * 1e-15 / ((self.tau_fall_ps - self.tau_rise_ps) * 1e-12)
    }
}

/// How the strike current is drawn in the copy of the subcircuit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Shape {
    /// ngspice's EXP source with equal delays
    Exponential,
    /// Our own samples of the same double exponential, in a piecewise-linear source
    Sampled,
}

/// Samples of the double exponential of unit amplitude from the strike on, ending where it has fallen below 1e-6.
pub fn samples(s: &Settings, step_ps: f64) -> Vec<(f64, f64)> {
    let (fall, rise) = (s.tau_fall_ps, s.tau_rise_ps);
    let mut points = Vec::new();
    let mut t = 0.0;
    loop {
        let value = (-t / fall).exp() - (-t / rise).exp();
        points.push((t * 1e-12, value));
        if t > 0.0 && value < 1e-6 {
            break;
        }
        t += step_ps;
    }
    points
}

/// The charge of samples of unit amplitude, by the trapezoid rule, in coulombs an ampere.
pub fn sampled_charge(points: &[(f64, f64)]) -> f64 {
    points.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum()
}

/// A copy of `cell`'s subcircuit in `netlist`, named CELL_struck, with a strike source from each
/// of `nodes` to VSS whose amplitude is the parameter amp_NODE.
pub fn struck_copy(netlist: &str, cell: &str, nodes: &[String], s: &Settings, shape: Shape) -> Result<String, String> {
    let lines: Vec<&str> = netlist.lines().collect();
    let starts = |l: &&str, word: &str| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(word));
    let begin = lines
        .iter()
        .position(|l| starts(l, ".subckt") && l.split_whitespace().nth(1).is_some_and(|n| n.eq_ignore_ascii_case(cell)))
        .ok_or(format!("the netlist has no subcircuit {cell}"))?;
    let end = begin + lines[begin..].iter().position(|l| starts(l, ".ends")).ok_or(format!("subcircuit {cell} has no .ends"))?;
    let body = &lines[begin + 1..end];
    let mut out = vec![lines[begin].replacen(lines[begin].split_whitespace().nth(1).unwrap(), &format!("{cell}_struck"), 1)];
    out.extend(body.iter().map(|l| l.to_string()));
    for node in nodes {
        let known = body.iter().chain(std::iter::once(&lines[begin])).any(|l| l.split_whitespace().any(|w| w == node));
        if !known {
            return Err(format!("node {node} is not in the extracted subcircuit {cell}"));
        }
        match shape {
            Shape::Exponential => out.push(format!(
                "istrike_{node} {node} VSS exp(0 {{amp_{node}}} {{tstrike}} {}p {{tstrike}} {}p)",
                s.tau_rise_ps, s.tau_fall_ps
            )),
            Shape::Sampled => {
                let points: Vec<String> = samples(s, 1.0).iter().map(|(t, v)| format!("{:e} {v:e}", t + s.strike_at())).collect();
                out.push(format!("vshape_{node} shape_{node} 0 pwl(0 0 {})", points.join(" ")));
                out.push(format!("bstrike_{node} {node} VSS i={{amp_{node}}}*v(shape_{node})"));
            }
        }
    }
    out.push(lines[end].to_string());
    Ok(out.join("\n") + "\n")
}

/// Outcome of a critical-charge search.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Search {
    Found(f64),
    /// The top charge did not upset
    Capped,
}

impl Search {
    /// The charge for ranking: the top of the range where the search was capped
    pub fn charge(&self, s: &Settings) -> f64 {
        match self {
            Search::Found(q) => *q,
            Search::Capped => s.top_fc,
        }
    }
}

/// The least charge that upsets: runs at the top and the middle, then bisection to the
/// resolution, and one run at twice the result (or the top) that must upset too.
pub fn critical_charge(s: &Settings, upsets: &mut dyn FnMut(f64) -> Result<bool, String>) -> Result<Search, String> {
    if !upsets(s.top_fc)? {
        return Ok(Search::Capped);
    }
    let (mut low, mut high) = if upsets(s.middle_fc)? { (0.0, s.middle_fc) } else { (s.middle_fc, s.top_fc) };
    while high - low > s.resolution_fc {
        let middle = (low + high) / 2.0;
        if upsets(middle)? {
            high = middle;
        } else {
            low = middle;
        }
    }
    let check = (2.0 * high).min(s.top_fc);
    if !upsets(check)? {
        return Err(format!("{check} fC does not upset although {high} fC does, so the search does not hold"));
    }
    Ok(Search::Found(high))
}

/// The least of the found charges, with its name; capped ones count at the top of the range.
pub fn least<'a>(found: &'a [(String, Search)], s: &Settings) -> Option<(&'a str, f64)> {
    found.iter().map(|(name, search)| (name.as_str(), search.charge(s))).fold(None, |best, (name, q)| match best {
        Some((_, b)) if b <= q => best,
        _ => Some((name, q)),
    })
}

/// Whether the output left the stored `value`: on the wrong side of VDD/2 just before the latch
/// closed, or at its lowest or highest afterwards.
pub fn wrong(value: bool, before: f64, lowest: f64, highest: f64, vdd: f64) -> bool {
    let half = vdd / 2.0;
    if value {
        before < half || lowest < half
    } else {
        before > half || highest > half
    }
}

/// The latch as the bench sees it.
#[derive(Debug, Clone)]
pub struct Latch {
    pub cell: String,
    pub nodes: Vec<String>,
    pub data: String,
    pub enable: String,
    pub output: String,
    pub storage: Vec<String>,
    pub junctions: Vec<String>,
}

impl Latch {
    pub fn load(root: &Path, cell: &str) -> Result<Latch, String> {
        let netlist = Netlist::load(&root.join(format!("cells/{cell}.cdl")))?;
        let description = CellFile::load(&root.join(format!("cells/{cell}.toml")))?;
        let pins = description.latch.ok_or(format!("{cell} is no latch"))?;
        let low = |s: &str| s.to_ascii_lowercase();
        Ok(Latch {
            cell: cell.to_string(),
            nodes: netlist.ports.iter().map(|p| low(p)).collect(),
            data: low(&pins.data),
            enable: low(&pins.enable),
            output: low(&pins.output),
            storage: description.storage.clone(),
            junctions: description.junctions.clone(),
        })
    }
}

/// Where one bench runs.
pub struct Bench {
    pub latch: Latch,
    pub settings: Settings,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
    pub vdd: f64,
    pub corner: String,
    pub template: String,
    pub spiceinit: String,
    pub pdk_root: PathBuf,
}

/// One job's stimulus: the data's value and the enable's edges.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Stimulus {
    /// Write the opposite, then the value, and close the latch
    Write,
    /// The data stays at its value while the enable falls and rises again
    Edges,
}

impl Bench {
    fn deck(&self, job: &str, struck: &Path, nodes: &[String], stimulus: Stimulus) -> String {
        let s = &self.settings;
        let vdd = self.vdd;
        let edge = s.edge_ps * 1e-12;
        let mut params = vec!["value=1".to_string(), format!("tstrike={:e}", s.strike_at())];
        params.extend(nodes.iter().map(|n| format!("amp_{n}=0")));
        let (data, enable) = match stimulus {
            Stimulus::Write => {
                let (w, c) = (s.write_ns * 1e-9, s.close_ns * 1e-9);
                (
                    format!("pwl(0 {{{vdd}*(1-value)}} {:e} {{{vdd}*(1-value)}} {:e} {{{vdd}*value}})", w - edge / 2.0, w + edge / 2.0),
                    format!("pwl(0 {vdd} {:e} {vdd} {:e} 0)", c - edge / 2.0, c + edge / 2.0),
                )
            }
            Stimulus::Edges => {
                let (fall, rise) = self.edge_times();
                (
                    format!("pwl(0 {{{vdd}*value}} 1 {{{vdd}*value}})"),
                    format!("pwl(0 {vdd} {:e} {vdd} {:e} 0 {:e} 0 {:e} {vdd})", fall - edge / 2.0, fall + edge / 2.0, rise - edge / 2.0, rise + edge / 2.0),
                )
            }
        };
        let sources = format!("v{0} {0} 0 {data}\nv{1} {1} 0 {enable}", self.latch.data, self.latch.enable);
        let fields = [
            ("cell", self.latch.cell.clone()),
            ("corner", self.corner.clone()),
            ("job", job.to_string()),
            ("header", self.header.display().to_string()),
            ("netlist", self.netlist.display().to_string()),
            ("struck", struck.display().to_string()),
            ("params", format!(".param {}", params.join(" "))),
            ("nodes", self.latch.nodes.join(" ")),
            ("vdd", format!("{vdd}")),
            ("sources", sources),
            ("output", self.latch.output.clone()),
            ("load", format!("{}f", s.load_ff)),
        ];
        fields.iter().fold(self.template.clone(), |text, (key, value)| text.replace(&format!("{{{key}}}"), value))
    }

    /// The enable's falling and rising edges of the edge bench
    fn edge_times(&self) -> (f64, f64) {
        let fall = self.settings.close_ns * 1e-9;
        (fall, fall + (self.settings.edge_window_ns + 1.0) * 1e-9)
    }

    fn session(&self, job: &str, nodes: &[String], stimulus: Stimulus, shape: Shape) -> Result<Session, String> {
        std::fs::create_dir_all(&self.folder).map_err(|e| format!("{}: {e}", self.folder.display()))?;
        let extracted = std::fs::read_to_string(&self.netlist).map_err(|e| format!("{}: {e}", self.netlist.display()))?;
        // The copy lies beside the run folder, which the session empties first.
        let struck = self.folder.join(format!("{job}.struck.spice"));
        let copy = struck_copy(&extracted, &self.latch.cell, nodes, &self.settings, shape)?;
        std::fs::write(&struck, copy).map_err(|e| format!("{}: {e}", struck.display()))?;
        let deck = self.deck(job, &struck, nodes, stimulus);
        Session::open(&self.folder.join(job), &deck, &self.spiceinit, &self.pdk_root)
    }

    fn tran(&self, stop: f64, step: f64) -> String {
        format!("tran {:e} {stop:e} 0 {step:e}", step / 10.0)
    }

    /// The stored level of each node just before the strike, with no charge: high is true.
    fn levels(&self, session: &mut Session, nodes: &[String], value: bool) -> Result<Vec<bool>, String> {
        let s = &self.settings;
        let mut commands = vec![format!("alterparam value={}", value as u8), "reset".to_string()];
        commands.push(self.tran(s.strike_at() + 0.1e-9, s.max_step_ps * 1e-12));
        let names: Vec<String> = nodes.iter().map(|n| format!("level_{n}")).collect();
        for (n, name) in nodes.iter().zip(&names) {
            commands.push(format!("meas tran {name} find v(xdut.{n}) at={:e}", s.strike_at()));
        }
        let found = session.run(&commands, &names)?;
        Ok(names.iter().map(|n| found[n] > self.vdd / 2.0).collect())
    }

    /// Whether charges on `nodes` (fC, signed so that positive pulls the node down) upset the stored `value`.
    fn upsets(&self, session: &mut Session, value: bool, charges: &[(String, f64)], shape: Shape) -> Result<bool, String> {
        let s = &self.settings;
        let mut commands = vec![format!("alterparam value={}", value as u8)];
        for (n, q) in charges {
            let amplitude = match shape {
                Shape::Exponential => s.amplitude(*q),
                Shape::Sampled => q * 1e-15 / sampled_charge(&samples(s, 1.0)),
            };
            commands.push(format!("alterparam amp_{n}={amplitude:e}"));
        }
        commands.push("reset".into());
        let end = s.strike_at() + s.strike_window_ns * 1e-9;
        commands.push(self.tran(end, s.max_step_ps * 1e-12));
        let q = format!("v({})", self.latch.output);
        let before = (s.close_ns - s.edge_ps * 1e-3) * 1e-9;
        commands.push(format!("meas tran before find {q} at={before:e}"));
        commands.push(format!("meas tran lowest min {q} from={:e} to={end:e}", s.strike_at()));
        commands.push(format!("meas tran highest max {q} from={:e} to={end:e}", s.strike_at()));
        let names: Vec<String> = ["before", "lowest", "highest"].iter().map(|n| n.to_string()).collect();
        let found = session.run(&commands, &names)?;
        Ok(wrong(value, found["before"], found["lowest"], found["highest"], self.vdd))
    }

    /// Critical charge of one node at one stored value, struck with the sign that moves it from
    /// its stored level, or with `sign` where it is given.
    pub fn search(&self, node: &str, value: bool, sign: Option<f64>, shape: Shape) -> Result<(Search, usize), String> {
        let nodes = vec![node.to_string()];
        let tag = match sign {
            Some(x) if x < 0.0 => "raised",
            Some(_) => "lowered",
            None => "away",
        };
        let job = format!("seu_{node}_{tag}_stored{}{}", value as u8, if shape == Shape::Sampled { "_sampled" } else { "" });
        let mut session = self.session(&job, &nodes, Stimulus::Write, shape)?;
        let sign = match sign {
            Some(x) => x,
            None => {
                if self.levels(&mut session, &nodes, value)?[0] {
                    1.0
                } else {
                    -1.0
                }
            }
        };
        let found = critical_charge(&self.settings, &mut |q| self.upsets(&mut session, value, &[(node.to_string(), sign * q)], shape))
            .map_err(|e| format!("{}: {e}", session.folder.display()))?;
        Ok((found, session.close()?))
    }

    /// Stored values upset by `charge` on every node of `nodes` at once.
    pub fn pair(&self, nodes: &[String], charge: f64, value: bool) -> Result<(bool, usize), String> {
        let job = format!("pair_{}_{charge}fC_stored{}", nodes.join(""), value as u8);
        let mut session = self.session(&job, nodes, Stimulus::Write, Shape::Exponential)?;
        let levels = self.levels(&mut session, nodes, value)?;
        let charges: Vec<(String, f64)> = nodes.iter().zip(levels).map(|(n, high)| (n.clone(), if high { charge } else { -charge })).collect();
        let upset = self.upsets(&mut session, value, &charges, Shape::Exponential)?;
        Ok((upset, session.close()?))
    }

    /// Whether the stored value is lost with the enable low for the hold time, on the hold bench's own step.
    pub fn hold(&self, value: bool) -> Result<(bool, usize), String> {
        let s = &self.settings;
        let mut session = self.session(&format!("hold_stored{}", value as u8), &[], Stimulus::Write, Shape::Exponential)?;
        let close = s.close_ns * 1e-9;
        let end = close + s.hold_us * 1e-6;
        let q = format!("v({})", self.latch.output);
        let commands = vec![
            format!("alterparam value={}", value as u8),
            "reset".into(),
            format!("tran {:e} {:e} 0 {:e}", s.hold_step_us * 1e-6, end, s.hold_step_us * 1e-6),
            format!("meas tran before find {q} at={:e}", close - s.edge_ps * 1e-12),
            format!("meas tran lowest min {q} from={close:e} to={end:e}"),
            format!("meas tran highest max {q} from={close:e} to={end:e}"),
        ];
        let names: Vec<String> = ["before", "lowest", "highest"].iter().map(|n| n.to_string()).collect();
        let found = session.run(&commands, &names)?;
        let lost = wrong(value, found["before"], found["lowest"], found["highest"], self.vdd);
        Ok((lost, session.close()?))
    }

    /// The largest move of the output from its rail after either enable edge, with the data held at `value`.
    pub fn edges(&self, value: bool) -> Result<(f64, usize), String> {
        let s = &self.settings;
        let mut session = self.session(&format!("edge_stored{}", value as u8), &[], Stimulus::Edges, Shape::Exponential)?;
        let (fall, rise) = self.edge_times();
        let window = s.edge_window_ns * 1e-9;
        let end = rise + window;
        let q = format!("v({})", self.latch.output);
        let mut commands = vec![format!("alterparam value={}", value as u8), "reset".into(), self.tran(end, s.max_step_ps * 1e-12)];
        let mut names = Vec::new();
        for (edge, at) in [("fall", fall), ("rise", rise)] {
            let from = at - s.edge_ps * 1e-12 / 2.0;
            for (kind, word) in [("lowest", "min"), ("highest", "max")] {
                let name = format!("{kind}_{edge}");
                commands.push(format!("meas tran {name} {word} {q} from={from:e} to={:e}", at + window));
                names.push(name);
            }
        }
        let found = session.run(&commands, &names)?;
        let moved = names
            .iter()
            .map(|n| if value { self.vdd - found[n] } else { found[n] })
            .fold(0.0_f64, f64::max);
        Ok((moved, session.close()?))
    }
}

/// The figures of one bench, in printing order.
pub type Figures = Vec<(String, String)>;

fn figure(name: &str, value: impl std::fmt::Display) -> (String, String) {
    (name.to_string(), value.to_string())
}

/// Run a bench, given its kind and arguments, on a pool of `workers`, and return its figures and run count.
pub fn run(bench: &Bench, kind: &str, arguments: &[String], workers: usize) -> Result<(Figures, usize), String> {
    let s = &bench.settings;
    let latch = &bench.latch;
    match kind {
        "seu" => {
            // storage nodes away from their level, junctions with both signs, each at both values
            let mut cases: Vec<(String, bool, Option<f64>)> = Vec::new();
            for node in &latch.storage {
                cases.extend([true, false].map(|v| (node.clone(), v, None)));
            }
            for node in &latch.junctions {
                for sign in [1.0, -1.0] {
                    cases.extend([true, false].map(|v| (node.clone(), v, Some(sign))));
                }
            }
            let jobs: Vec<Box<dyn FnOnce() -> Result<(Search, usize), String> + Send + '_>> =
                cases.iter().map(|(n, v, sign)| Box::new(move || bench.search(n, *v, *sign, Shape::Exponential)) as Box<_>).collect();
            let results = spice::pool(jobs, workers);
            let mut runs = 0;
            let mut by_node: BTreeMap<&str, Vec<(String, Search)>> = BTreeMap::new();
            for ((node, value, sign), result) in cases.iter().zip(results) {
                let (found, count) = result?;
                runs += count;
                let raised = sign.is_some_and(|x| x < 0.0);
                by_node.entry(node).or_default().push((format!("{} {}", *value as u8, raised as u8), found));
            }
            let mut figures = Vec::new();
            let mut storage = Vec::new();
            for node in latch.storage.iter().chain(&latch.junctions) {
                let found = &by_node[node.as_str()];
                let (set_by, charge) = least(found, s).unwrap();
                let capped = found.iter().all(|(_, f)| *f == Search::Capped);
                figures.push(figure(&format!("qcrit_{node}_fC"), charge));
                figures.push(figure(&format!("qcrit_{node}_capped"), capped as u8));
                // the stored value that set it, and for a junction whether the strike raised it
                let (stored, raised) = set_by.split_once(' ').unwrap();
                if !capped {
                    figures.push(figure(&format!("qcrit_{node}_stored"), stored));
                    if latch.junctions.contains(node) {
                        figures.push(figure(&format!("qcrit_{node}_raised"), raised));
                    }
                }
                if latch.storage.contains(node) {
                    storage.push((node.clone(), if capped { Search::Capped } else { Search::Found(charge) }));
                }
            }
            let (_, charge) = least(&storage, s).ok_or("the cell names no storage node")?;
            figures.push(figure("qcrit_min_fC", charge));
            Ok((figures, runs))
        }
        "pair" => {
            let (charges, nodes): (Vec<&String>, Vec<&String>) = arguments.iter().partition(|a| a.parse::<f64>().is_ok());
            if nodes.len() < 2 || charges.is_empty() {
                return Err("a pair bench takes two or more nodes and one or more charges in fC".into());
            }
            let nodes: Vec<String> = nodes.into_iter().cloned().collect();
            let charges: Vec<f64> = charges.iter().map(|c| c.parse().unwrap()).collect();
            let cases: Vec<(f64, bool)> = charges.iter().flat_map(|&q| [(q, true), (q, false)]).collect();
            let nodes = &nodes;
            let jobs: Vec<Box<dyn FnOnce() -> Result<(bool, usize), String> + Send + '_>> =
                cases.iter().map(|&(q, v)| Box::new(move || bench.pair(nodes, q, v)) as Box<_>).collect();
            let mut upsets = 0;
            let mut runs = 0;
            for result in spice::pool(jobs, workers) {
                let (upset, count) = result?;
                upsets += upset as usize;
                runs += count;
            }
            Ok((vec![figure(&format!("upsets_{}", nodes.join("")), upsets)], runs))
        }
        "hold" => {
            let jobs: Vec<Box<dyn FnOnce() -> Result<(bool, usize), String> + Send + '_>> =
                [true, false].iter().map(|&v| Box::new(move || bench.hold(v)) as Box<_>).collect();
            let mut losses = 0;
            let mut runs = 0;
            for result in spice::pool(jobs, workers) {
                let (lost, count) = result?;
                losses += lost as usize;
                runs += count;
            }
            Ok((vec![figure("losses", losses)], runs))
        }
        "edge" => {
            let jobs: Vec<Box<dyn FnOnce() -> Result<(f64, usize), String> + Send + '_>> =
                [true, false].iter().map(|&v| Box::new(move || bench.edges(v)) as Box<_>).collect();
            let mut moved: f64 = 0.0;
            let mut runs = 0;
            for result in spice::pool(jobs, workers) {
                let (m, count) = result?;
                moved = moved.max(m);
                runs += count;
            }
            Ok((vec![figure("q_disturb_v", format!("{moved:.4}"))], runs))
        }
        "second" => {
            // the critical charge of one node and value by ngspice's EXP source and by our samples
            let [node, value] = arguments else { return Err("the second strike takes a node and a stored value".into()) };
            let value = match value.as_str() {
                "0" => false,
                "1" => true,
                _ => return Err(format!("stored value {value} is not 0 or 1")),
            };
            let jobs: Vec<Box<dyn FnOnce() -> Result<(Search, usize), String> + Send + '_>> = [Shape::Exponential, Shape::Sampled]
                .iter()
                .map(|&shape| Box::new(move || bench.search(node, value, None, shape)) as Box<_>)
                .collect();
            let mut figures = Vec::new();
            let mut runs = 0;
            let mut charges = Vec::new();
            for (name, result) in ["exponential", "sampled"].iter().zip(spice::pool(jobs, workers)) {
                let (found, count) = result?;
                runs += count;
                charges.push(found.charge(s));
                figures.push(figure(&format!("qcrit_{node}_{name}_fC"), found.charge(s)));
            }
            figures.push(figure("difference_pct", format!("{:.2}", 100.0 * (charges[1] - charges[0]) / charges[0])));
            Ok((figures, runs))
        }
        other => Err(format!("no bench {other}; the benches are seu, pair, hold, edge and second")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn settings() -> Settings {
        Settings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/harden.toml")).unwrap()
    }

    /// A reply that upsets at `threshold` fC and above, counting its runs
    fn above(threshold: f64, runs: &mut usize) -> impl FnMut(f64) -> Result<bool, String> + '_ {
        move |q| {
            *runs += 1;
            Ok(q >= threshold)
        }
    }

    #[test]
    fn search_ends_within_its_resolution_about_a_step() {
        let s = settings();
        // 20 fC is a bisection point of 0 to 40, so a threshold just past it and just short of it
        for threshold in [20.01, 19.99, 39.99, 40.0, 40.01, 199.9] {
            let mut runs = 0;
            let Search::Found(q) = critical_charge(&s, &mut above(threshold, &mut runs)).unwrap() else { panic!("capped") };
            assert!(q >= threshold && q - threshold <= s.resolution_fc, "{threshold}: {q}");
        }
    }

    #[test]
    fn a_node_that_200_fc_does_not_upset_is_capped() {
        let s = settings();
        let mut runs = 0;
        assert_eq!(critical_charge(&s, &mut above(200.01, &mut runs)).unwrap(), Search::Capped);
        assert_eq!(runs, 1);
        let mut runs = 0;
        assert_eq!(critical_charge(&s, &mut above(200.0, &mut runs)).unwrap(), Search::Found(200.0));
    }

    #[test]
    fn a_reply_that_is_not_monotonic_fails() {
        let s = settings();
        // upsets from 30 fC to 59 fC only, so twice the result does not upset
        let mut window = |q: f64| Ok((30.0..60.0).contains(&q) || q >= 199.0);
        assert!(critical_charge(&s, &mut window).unwrap_err().contains("does not hold"));
    }

    #[test]
    fn a_failed_run_fails_the_search() {
        let s = settings();
        let mut runs = 0;
        let mut broken = |q: f64| {
            runs += 1;
            if runs == 3 { Err("ngspice: Error: no such vector".to_string()) } else { Ok(q > 10.0) }
        };
        assert!(critical_charge(&s, &mut broken).unwrap_err().contains("no such vector"));
    }

    #[test]
    fn an_upset_is_the_output_past_half_the_swing() {
        assert!(!wrong(true, 1.2, 0.601, 1.2, 1.2));
        assert!(wrong(true, 1.2, 0.599, 1.2, 1.2));
        assert!(wrong(true, 0.599, 1.2, 1.2, 1.2));
        assert!(!wrong(false, 0.0, 0.0, 0.599, 1.2));
        assert!(wrong(false, 0.0, 0.0, 0.601, 1.2));
        assert!(wrong(false, 0.601, 0.0, 0.0, 1.2));
    }

    #[test]
    fn the_least_over_nodes_in_both_orders() {
        let s = settings();
        let a = ("q0".to_string(), Search::Found(33.4));
        let b = ("q1".to_string(), Search::Found(25.0));
        let c = ("q3".to_string(), Search::Capped);
        assert_eq!(least(&[a.clone(), b.clone(), c.clone()], &s), Some(("q1", 25.0)));
        assert_eq!(least(&[c.clone(), b.clone(), a.clone()], &s), Some(("q1", 25.0)));
        assert_eq!(least(&[c.clone()], &s), Some(("q3", 200.0)));
        assert_eq!(least(&[], &s), None);
    }

    #[test]
    fn the_sampled_pulse_holds_the_charge_of_the_exponential() {
        let s = settings();
        let charge = sampled_charge(&samples(&s, 1.0));
        let exact = (s.tau_fall_ps - s.tau_rise_ps) * 1e-12;
        assert!((charge - exact).abs() < 1e-3 * exact, "{charge:e}");
        assert!((s.amplitude(35.0) - 1e-3).abs() < 1e-12);
    }

    const NETLIST: &str = "* two cells\n.subckt other A Y VDD VSS\n.ends\n.SUBCKT cell D Q VDD VSS\nX0 q1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ENDS\n";

    #[test]
    fn the_struck_copy_adds_one_source_a_node() {
        let s = settings();
        let copy = struck_copy(NETLIST, "cell", &["q1".to_string()], &s, Shape::Exponential).unwrap();
        assert!(copy.starts_with(".SUBCKT cell_struck D Q VDD VSS\nX0 q1"), "{copy}");
        assert!(copy.contains("istrike_q1 q1 VSS exp(0 {amp_q1} {tstrike} 15p {tstrike} 50p)"), "{copy}");
        assert!(copy.trim_end().ends_with(".ENDS"));
        let sampled = struck_copy(NETLIST, "cell", &["q1".to_string()], &s, Shape::Sampled).unwrap();
        assert!(sampled.contains("bstrike_q1 q1 VSS i={amp_q1}*v(shape_q1)"), "{sampled}");
        assert!(struck_copy(NETLIST, "cell", &["q9".to_string()], &s, Shape::Exponential).unwrap_err().contains("q9"));
        assert!(struck_copy(NETLIST, "nocell", &[], &s, Shape::Exponential).unwrap_err().contains("no subcircuit"));
        assert!(struck_copy(".subckt cell D\n", "cell", &[], &s, Shape::Exponential).unwrap_err().contains(".ends"));
    }

    /// A bench on the DICE's schematic at ss, whose devices the kit's models take as subcircuits.
    fn schematic_bench(name: &str, header_models: bool) -> Bench {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let folder = root.join("build/test/harden").join(name);
        std::fs::create_dir_all(&folder).unwrap();
        let cdl = std::fs::read_to_string(root.join("cells/ectal_dice_1.cdl")).unwrap();
        let spice: Vec<String> = cdl.lines().map(|l| if l.starts_with('m') || l.starts_with('M') { format!("X{l}") } else { l.to_string() }).collect();
        let netlist = folder.join("ectal_dice_1.spice");
        std::fs::write(&netlist, spice.join("\n") + "\n").unwrap();
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT"));
        let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
        let header = folder.join("header.spice");
        let library = if header_models { format!(".lib {} mos_ss", models.display()) } else { ".lib /nokit/models.lib mos_ss".to_string() };
        std::fs::write(&header, format!("* ss\n{library}\n.temp 125\n.param vdd=1.2\n")).unwrap();
        Bench {
            latch: Latch::load(root, "ectal_dice_1").unwrap(),
            settings: settings(),
            header,
            netlist,
            folder,
            vdd: 1.2,
            corner: "ss".into(),
            template: std::fs::read_to_string(root.join("benches/harden/strike.sp")).unwrap(),
            spiceinit: spice::spiceinit(&pdk_root).unwrap(),
            pdk_root,
        }
    }

    /// The second simulation of design review R5: q1 with a stored 1 at ss, struck by ngspice's
    /// EXP source and by our own samples of the same pulse, agrees within 10%.
    #[test]
    fn the_sampled_pulse_agrees_with_the_exponential_source() {
        let bench = schematic_bench("second", true);
        let (Search::Found(exponential), _) = bench.search("q1", true, None, Shape::Exponential).unwrap() else { panic!("capped") };
        let (Search::Found(sampled), _) = bench.search("q1", true, None, Shape::Sampled).unwrap() else { panic!("capped") };
        assert!((sampled - exponential).abs() <= 0.1 * exponential, "EXP {exponential} fC, samples {sampled} fC");
    }

    #[test]
    fn a_deck_that_ngspice_cannot_load_fails_the_bench() {
        let bench = schematic_bench("broken", false);
        let error = bench.search("q1", true, None, Shape::Exponential).unwrap_err();
        assert!(error.contains("build/test/harden/broken"), "{error}");
    }
}
