//! Characterisation of the built cells into Liberty and Verilog views.
//!
//! Each (cell, corner, kind of table) is one job: one ngspice session on the extracted netlist
//! that alters its input waveforms and load between runs. Delay, slew, energy and capacitance
//! come from runs of ramps at every slew and load of the library. Setup, hold and pulse width
//! are bisected, each point warm-started from the last. Leakage is read at the end of a long
//! quiet run in every state.

use crate::netlist::{CellFile, Direction, Netlist};
use crate::spice::{Corner, Session};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Library {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub constraint_slews: Vec<usize>,
    pub specify_slew: usize,
    pub specify_load: usize,
    pub resolution_ps: f64,
    pub settle_ns: f64,
    pub push_out: f64,
    pub disturbance: f64,
    pub arc_options: String,
    pub leakage_options: String,
}

impl Library {
    pub fn load(path: &Path) -> Result<Library, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let library: Library = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        let rising = |v: &[f64]| !v.is_empty() && v.windows(2).all(|w| w[0] < w[1]) && v[0] > 0.0;
        if !rising(&library.slews_ns) || !rising(&library.loads_pf) {
            return Err(format!("{}: slews and loads must rise from above zero", path.display()));
        }
        let slews = library.slews_ns.len();
        if library.constraint_slews.iter().any(|&i| i >= slews) || library.specify_slew >= slews || library.specify_load >= library.loads_pf.len() {
            return Err(format!("{}: an index lies outside its table", path.display()));
        }
        Ok(library)
    }

    pub fn slews(&self) -> Vec<f64> {
        self.slews_ns.iter().map(|s| s * 1e-9).collect()
    }

    pub fn loads(&self) -> Vec<f64> {
        self.loads_pf.iter().map(|c| c * 1e-12).collect()
    }

    pub fn constraint_slews(&self) -> Vec<f64> {
        self.constraint_slews.iter().map(|&i| self.slews_ns[i] * 1e-9).collect()
    }

    fn resolution(&self) -> f64 {
        self.resolution_ps * 1e-12
    }

    fn settle(&self) -> f64 {
        self.settle_ns * 1e-9
    }

    /// The window of one edge: its ramp and the time to settle.
    fn window(&self, slew: f64) -> f64 {
        ramp(slew) + self.settle()
    }
}

/// The full ramp of an edge whose 20% to 80% slew is `slew`.
pub fn ramp(slew: f64) -> f64 {
    slew / 0.6
}

#[derive(Debug, Clone, PartialEq)]
pub enum Function {
    /// Tap and fill cells
    Physical,
    /// An output that follows one input, inverted or not
    Follower { input: String, output: String, inverting: bool },
    /// A positive-level latch
    Latch { data: String, enable: String, output: String },
}

impl Function {
    pub fn of(netlist: &Netlist, cell: &CellFile) -> Result<Function, String> {
        let inputs: Vec<&String> = netlist.ports.iter().filter(|p| netlist.directions[*p] == Direction::Input).collect();
        let outputs: Vec<&String> = netlist.ports.iter().filter(|p| netlist.directions[*p] == Direction::Output).collect();
        let name = &netlist.name;
        match (cell.kind.as_str(), &cell.latch, cell.function.len()) {
            ("tap" | "fill", None, 0) if inputs.is_empty() && outputs.is_empty() => Ok(Function::Physical),
            ("logic", Some(pins), 0) => {
                let mut ports = vec![&pins.data, &pins.enable];
                ports.sort();
                let mut given: Vec<&String> = inputs.clone();
                given.sort();
                if ports != given || outputs != [&pins.output] {
                    return Err(format!("{name}: the latch pins are not the netlist's inputs and output"));
                }
                Ok(Function::Latch { data: pins.data.clone(), enable: pins.enable.clone(), output: pins.output.clone() })
            }
            ("logic", None, 1) => {
                let (output, text) = cell.function.iter().next().unwrap();
                let text = text.trim();
                let (input, inverting) = match text.strip_prefix('!') {
                    Some(rest) => (rest.trim(), true),
                    None => (text, false),
                };
                if outputs != [output] || inputs.len() != 1 || inputs[0] != input {
                    return Err(format!("{name}: function {output} = {text} is not one input of the netlist driving its one output"));
                }
                Ok(Function::Follower { input: input.to_string(), output: output.clone(), inverting })
            }
            _ => Err(format!("{name}: a logic cell states one function or a latch, and a tap or fill cell neither")),
        }
    }
}

/// A table by input slew, then by load or by the related pin's slew.
pub type Table = Vec<Vec<f64>>;

#[derive(Debug, Clone, PartialEq)]
pub enum Timing {
    Combinational { inverting: bool },
    RisingEdge,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related: String,
    pub timing: Timing,
    /// By output edge, rise then fall
    pub delay: [Table; 2],
    pub slew: [Table; 2],
    pub energy: [Table; 2],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Passive {
    pub pin: String,
    pub when: Option<String>,
    /// By input edge over the slews, rise then fall
    pub energy: [Vec<f64>; 2],
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct CornerViews {
    pub arcs: Vec<Arc>,
    pub passive: Vec<Passive>,
    pub capacitance: BTreeMap<String, f64>,
    /// Setup and hold of the data pin by its edge, rise then fall, each by data slew and then enable slew
    pub setup: Option<[Table; 2]>,
    pub hold: Option<[Table; 2]>,
    /// Least high pulse of the enable by its slew
    pub pulse: Option<Vec<f64>>,
    /// Leakage power in each state, as a Liberty condition
    pub leakage: Vec<(String, f64)>,
}

/// What a cell's views need beyond its tables.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub function: Function,
    pub area: f64,
}

// Energy and leakage arithmetic

/// Energy of one transition from the supply: the charge it delivered in the window, less the
/// leakage at the window's end and the load's C V^2 where the output rises.
pub fn transition_energy(charge: f64, end_current: f64, window: f64, vdd: f64, load: f64, output_rises: bool) -> f64 {
    let delivered = -vdd * charge;
    let leakage = -vdd * end_current * window;
    delivered - leakage - if output_rises { load * vdd * vdd } else { 0.0 }
}

/// Power drawn from every source: each source's volts and the current ngspice gives it.
pub fn source_power(sources: &[(f64, f64)]) -> f64 {
    -sources.iter().map(|(volts, amps)| volts * amps).sum::<f64>()
}

// Verdicts of one constraint run

/// Whether the output took its new value in time: past half the swing at the push-out deadline
/// (`late`), and within the disturbance of its rail at the end.
pub fn took(rises: bool, late: f64, end: f64, vdd: f64, disturbance: f64) -> bool {
    let side = (late > vdd / 2.0) == rises;
    let settled = if rises { end > (1.0 - disturbance) * vdd } else { end < disturbance * vdd };
    side && settled
}

/// Whether an output that holds `high` stayed within the disturbance of its rail.
pub fn stood(high: bool, highest: f64, lowest: f64, vdd: f64, disturbance: f64) -> bool {
    let moved = if high { vdd - lowest } else { highest };
    moved < disturbance * vdd
}

// Bisection

/// The least value at which `works` holds, to within `resolution`, from a bracket whose
/// ends are checked first. A wrong end moves outwards by doubling steps, at most `widenings` times.
pub fn least_passing(
    mut fails: f64,
    mut passes: f64,
    resolution: f64,
    widenings: usize,
    works: &mut dyn FnMut(f64) -> Result<bool, String>,
) -> Result<f64, String> {
    let mut step = passes - fails;
    if !(step > 0.0) || !(resolution > 0.0) {
        return Err(format!("no bracket from {fails:e} to {passes:e}"));
    }
    let mut tries = 0;
    while !works(passes)? {
        if tries == widenings {
            return Err(format!("it fails still at {passes:e}"));
        }
        fails = passes;
        passes += step;
        step *= 2.0;
        tries += 1;
    }
    let mut step = passes - fails;
    let mut tries = 0;
    while works(fails)? {
        if tries == widenings {
            return Err(format!("it works still at {fails:e}"));
        }
        passes = fails;
        fails -= step;
        step *= 2.0;
        tries += 1;
    }
    while passes - fails > resolution {
        let middle = (fails + passes) / 2.0;
        if works(middle)? {
            passes = middle;
        } else {
            fails = middle;
        }
    }
    Ok(passes)
}

/// The least and greatest entries of a table.
pub fn extremes(table: &[Vec<f64>]) -> Option<(f64, f64)> {
    let mut all = table.iter().flatten().copied();
    let first = all.next()?;
    Some(all.fold((first, first), |(lo, hi), v| (lo.min(v), hi.max(v))))
}

// Stimulus and runs

/// A piecewise-linear wave from `high` at the start, through edges at their 50% times.
fn wave(high: bool, edges: &[(f64, f64)], vdd: f64) -> Vec<(f64, f64)> {
    let mut level = if high { vdd } else { 0.0 };
    let mut points = vec![(0.0, level)];
    for &(middle, slew) in edges {
        let half = ramp(slew) / 2.0;
        points.push((middle - half, level));
        level = vdd - level;
        points.push((middle + half, level));
    }
    points
}

struct Run {
    waves: Vec<(String, Vec<(f64, f64)>)>,
    load: f64,
    stop: f64,
    window: f64,
    measures: Vec<String>,
    names: Vec<String>,
}

impl Run {
    fn new(load: f64, stop: f64, window: f64) -> Run {
        Run { waves: Vec::new(), load, stop, window, measures: Vec::new(), names: Vec::new() }
    }

    fn wave(&mut self, pin: &str, points: Vec<(f64, f64)>) {
        self.waves.push((pin.to_ascii_lowercase(), points));
    }

    fn measure(&mut self, name: &str, text: String) {
        self.measures.push(format!("meas tran {name} {text}"));
        self.names.push(name.to_string());
    }

    fn commands(&self, output: &str) -> Vec<String> {
        let mut commands = Vec::new();
        for (pin, points) in &self.waves {
            let pairs: Vec<String> = points.iter().map(|(t, v)| format!("{t:e} {v}")).collect();
            commands.push(format!("alter @v{pin}[pwl] = [ {} ]", pairs.join(" ")));
        }
        commands.push(format!("alter cload_{} = {:e}", output.to_ascii_lowercase(), self.load));
        // Run a little past the stop, where a figure read at the stop itself would fail.
        let stop = self.stop + self.window / 100.0;
        commands.push(format!("tran {:e} {stop:e} 0 {:e}", self.window / 200.0, self.window / 20.0));
        commands.extend(self.measures.iter().cloned());
        commands
    }
}

fn edge_word(rise: bool) -> &'static str {
    if rise {
        "rise"
    } else {
        "fall"
    }
}

fn delay(from: &str, from_rise: bool, to: &str, to_rise: bool, after: f64, vdd: f64) -> String {
    let half = vdd / 2.0;
    format!(
        "trig v({}) val={half} td={after:e} {}=1 targ v({}) val={half} td={after:e} {}=1",
        from.to_ascii_lowercase(),
        edge_word(from_rise),
        to.to_ascii_lowercase(),
        edge_word(to_rise)
    )
}

fn slew_of(pin: &str, rise: bool, after: f64, vdd: f64) -> String {
    let (first, second) = if rise { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
    let word = edge_word(rise);
    let pin = pin.to_ascii_lowercase();
    format!("trig v({pin}) val={first} td={after:e} {word}=1 targ v({pin}) val={second} td={after:e} {word}=1")
}

fn integral(what: &str, from: f64, to: f64) -> String {
    format!("integ {what} from={from:e} to={to:e}")
}

fn at(what: &str, time: f64) -> String {
    format!("find {what} at={time:e}")
}

// Jobs

/// Where and how one job runs.
pub struct Bench {
    pub cell: Cell,
    pub corner: Corner,
    pub library: Library,
    pub netlist: PathBuf,
    pub folder: PathBuf,
    pub template: String,
    pub spiceinit: String,
    pub pdk_root: PathBuf,
    pub nodes: Vec<String>,
}

/// What one job found, with its runs and wall time.
#[derive(Debug)]
pub struct Found {
    pub cell: String,
    pub corner: String,
    pub job: String,
    pub part: Part,
    pub runs: usize,
    pub seconds: f64,
}

#[derive(Debug)]
pub enum Part {
    Arc(Arc, Vec<Passive>, BTreeMap<String, f64>),
    Setup([Table; 2]),
    Hold([Table; 2]),
    Pulse(Vec<f64>),
    Leakage(Vec<(String, f64)>),
}

impl Bench {
    fn deck(&self, job: &str, options: &str) -> String {
        let models = self.pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
        let sources: Vec<String> = self.cell.inputs.iter().map(|p| format!("v{0} {0} 0 pwl(0 0 1 0)", p.to_ascii_lowercase())).collect();
        let loads: Vec<String> = self.cell.outputs.iter().map(|p| format!("cload_{0} {0} 0 1f", p.to_ascii_lowercase())).collect();
        let fields = [
            ("cell", self.cell.name.clone()),
            ("corner", self.corner.name.clone()),
            ("job", job.to_string()),
            ("models", models.display().to_string()),
            ("process", self.corner.process.clone()),
            ("res", self.corner.res.clone()),
            ("cap", self.corner.cap.clone()),
            ("temp", format!("{}", self.corner.temp)),
            ("netlist", self.netlist.display().to_string()),
            ("nodes", self.nodes.join(" ")),
            ("vdd", format!("{}", self.corner.vdd)),
            ("sources", sources.join("\n")),
            ("loads", loads.join("\n")),
            ("options", options.to_string()),
        ];
        fields.iter().fold(self.template.clone(), |text, (key, value)| text.replace(&format!("{{{key}}}"), value))
    }

    fn session(&self, job: &str, options: &str) -> Result<Session, String> {
        let folder = self.folder.join(&self.cell.name).join(&self.corner.name).join(job);
        Session::open(&folder, &self.deck(job, options), &self.spiceinit, &self.pdk_root)
    }

    /// The jobs of this cell at this corner, by name.
    pub fn jobs(&self) -> Vec<&'static str> {
        match &self.cell.function {
            Function::Physical => vec![],
            Function::Follower { .. } => vec!["arc", "leakage"],
            Function::Latch { .. } => {
                vec!["data_arc", "enable_arc", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse", "leakage"]
            }
        }
    }

    pub fn run(&self, job: &str) -> Result<Found, String> {
        let start = std::time::Instant::now();
        let options = if job == "leakage" { &self.library.leakage_options } else { &self.library.arc_options };
        let mut session = self.session(job, options)?;
        let part = match (&self.cell.function, job) {
            (Function::Follower { input, output, inverting }, "arc") => self.follower(&mut session, input, output, *inverting)?,
            (Function::Latch { data, output, .. }, "data_arc") => self.follower(&mut session, data, output, false)?,
            (Function::Latch { .. }, "enable_arc") => self.enable_arc(&mut session)?,
            (Function::Latch { .. }, "setup_rise") => Part::Setup(self.constraints(&mut session, Kind::Setup, true)?),
            (Function::Latch { .. }, "setup_fall") => Part::Setup(self.constraints(&mut session, Kind::Setup, false)?),
            (Function::Latch { .. }, "hold_rise") => Part::Hold(self.constraints(&mut session, Kind::Hold, true)?),
            (Function::Latch { .. }, "hold_fall") => Part::Hold(self.constraints(&mut session, Kind::Hold, false)?),
            (Function::Latch { .. }, "pulse") => Part::Pulse(self.pulse(&mut session)?),
            (_, "leakage") => Part::Leakage(self.leakage(&mut session)?),
            _ => return Err(format!("{}: no job {job}", self.cell.name)),
        };
        let runs = session.close()?;
        Ok(Found {
            cell: self.cell.name.clone(),
            corner: self.corner.name.clone(),
            job: job.to_string(),
            part,
            runs,
            seconds: start.elapsed().as_secs_f64(),
        })
    }

    fn enable(&self) -> Option<&str> {
        match &self.cell.function {
            Function::Latch { enable, .. } => Some(enable),
            _ => None,
        }
    }

    /// An output that follows one input: for a latch, the data pin with the enable high.
    fn follower(&self, session: &mut Session, input: &str, output: &str, inverting: bool) -> Result<Part, String> {
        let lib = &self.library;
        let vdd = self.corner.vdd;
        let (slews, loads) = (lib.slews(), lib.loads());
        let mut tables: [[Table; 2]; 3] = Default::default();
        let mut charges = Vec::new();
        for (i, &slew) in slews.iter().enumerate() {
            for rows in tables.iter_mut().flatten() {
                rows.push(Vec::new());
            }
            for (j, &load) in loads.iter().enumerate() {
                let window = lib.window(slew);
                let lead = 0.1e-9;
                let edges = [lead + ramp(slew) / 2.0, lead + window + ramp(slew) / 2.0];
                let mut run = Run::new(load, lead + 2.0 * window, window);
                run.wave(input, wave(false, &[(edges[0], slew), (edges[1], slew)], vdd));
                if let Some(enable) = self.enable() {
                    run.wave(enable, vec![(0.0, vdd)]);
                }
                for (k, &input_rises) in [true, false].iter().enumerate() {
                    let rises = input_rises != inverting;
                    let after = edges[k] - ramp(slew) / 2.0;
                    let tag = edge_word(rises);
                    run.measure(&format!("delay_{tag}"), delay(input, input_rises, output, rises, after, vdd));
                    run.measure(&format!("slew_{tag}"), slew_of(output, rises, after, vdd));
                    run.measure(&format!("charge_{tag}"), integral("i(vvdd)", after, after + window));
                    run.measure(&format!("end_{tag}"), at("i(vvdd)", after + window));
                    run.measure(&format!("input_{tag}"), integral(&format!("i(v{})", input.to_ascii_lowercase()), after, after + window));
                }
                let found = session.run(&run.commands(output), &run.names)?;
                for (k, tag) in ["rise", "fall"].iter().enumerate() {
                    let rises = k == 0;
                    tables[0][k][i].push(found[&format!("delay_{tag}")]);
                    tables[1][k][i].push(found[&format!("slew_{tag}")]);
                    let energy = transition_energy(found[&format!("charge_{tag}")], found[&format!("end_{tag}")], window, vdd, load, rises);
                    tables[2][k][i].push(energy);
                    if i == 0 && j == 0 {
                        charges.push(found[&format!("input_{tag}")].abs());
                    }
                }
            }
        }
        let capacitance = BTreeMap::from([(input.to_string(), charges.iter().sum::<f64>() / charges.len() as f64 / vdd)]);
        let [delay, slew, energy] = tables;
        let timing = Timing::Combinational { inverting };
        Ok(Part::Arc(Arc { related: input.to_string(), timing, delay, slew, energy }, Vec::new(), capacitance))
    }

    /// The enable's rising edge to the output, and the quiet edges of the enable and the data.
    fn enable_arc(&self, session: &mut Session) -> Result<Part, String> {
        let Function::Latch { data, enable, output } = &self.cell.function else { unreachable!() };
        let lib = &self.library;
        let vdd = self.corner.vdd;
        let (slews, loads) = (lib.slews(), lib.loads());
        let mut tables: [[Table; 2]; 3] = Default::default();
        let mut quiet = [[Vec::new(), Vec::new()], [Vec::new(), Vec::new()]];
        let mut charges = Vec::new();
        for (i, &slew) in slews.iter().enumerate() {
            for rows in tables.iter_mut().flatten() {
                rows.push(Vec::new());
            }
            for (j, &load) in loads.iter().enumerate() {
                let window = lib.window(slew);
                let lead = 0.1e-9;
                // enable falls, data rises, enable rises (output rises), enable falls,
                // data falls, enable rises (output falls), enable falls, enable rises (quiet)
                let starts: Vec<f64> = (0..8).map(|k| lead + k as f64 * window).collect();
                let middle = |k: usize| starts[k] + ramp(slew) / 2.0;
                let enable_edges: Vec<(f64, f64)> = [0, 2, 3, 5, 6, 7].iter().map(|&k| (middle(k), slew)).collect();
                let mut run = Run::new(load, lead + 8.0 * window, window);
                run.wave(enable, wave(true, &enable_edges, vdd));
                run.wave(data, wave(false, &[(middle(1), slew), (middle(4), slew)], vdd));
                let energy = |run: &mut Run, name: &str, k: usize| {
                    run.measure(&format!("charge_{name}"), integral("i(vvdd)", starts[k], starts[k] + window));
                    run.measure(&format!("end_{name}"), at("i(vvdd)", starts[k] + window));
                };
                for (k, rises) in [(2, true), (5, false)] {
                    let tag = edge_word(rises);
                    run.measure(&format!("delay_{tag}"), delay(enable, true, output, rises, starts[k], vdd));
                    run.measure(&format!("slew_{tag}"), slew_of(output, rises, starts[k], vdd));
                    energy(&mut run, tag, k);
                }
                for (name, k) in [("enable_fall", 0), ("data_rise", 1), ("data_fall", 4), ("enable_rise", 7)] {
                    energy(&mut run, name, k);
                }
                for (name, k) in [("gate_fall", 0), ("gate_rise", 2)] {
                    run.measure(&format!("input_{name}"), integral(&format!("i(v{})", enable.to_ascii_lowercase()), starts[k], starts[k] + window));
                }
                let found = session.run(&run.commands(output), &run.names)?;
                let energy_of = |name: &str, load: f64, rises: bool| {
                    transition_energy(found[&format!("charge_{name}")], found[&format!("end_{name}")], window, vdd, load, rises)
                };
                let own = energy_of("enable_rise", 0.0, false);
                for (k, tag) in ["rise", "fall"].iter().enumerate() {
                    tables[0][k][i].push(found[&format!("delay_{tag}")]);
                    tables[1][k][i].push(found[&format!("slew_{tag}")]);
                    tables[2][k][i].push(energy_of(tag, load, k == 0) - own);
                }
                if j == 0 {
                    quiet[0][0].push(own);
                    quiet[0][1].push(energy_of("enable_fall", 0.0, false));
                    quiet[1][0].push(energy_of("data_rise", 0.0, false));
                    quiet[1][1].push(energy_of("data_fall", 0.0, false));
                    if i == 0 {
                        charges.push(found["input_gate_fall"].abs());
                        charges.push(found["input_gate_rise"].abs());
                    }
                }
            }
        }
        let [enable_energy, data_energy] = quiet;
        let passive = vec![
            Passive { pin: enable.clone(), when: None, energy: enable_energy },
            Passive { pin: data.clone(), when: Some(format!("!{enable}")), energy: data_energy },
        ];
        let capacitance = BTreeMap::from([(enable.clone(), charges.iter().sum::<f64>() / charges.len() as f64 / vdd)]);
        let [delay, slew, energy] = tables;
        Ok(Part::Arc(Arc { related: enable.clone(), timing: Timing::RisingEdge, delay, slew, energy }, passive, capacitance))
    }

    /// Setup or hold of the data pin against the enable's falling edge, for one data edge.
    fn constraints(&self, session: &mut Session, kind: Kind, data_rises: bool) -> Result<[Table; 2], String> {
        let Function::Latch { data, enable, output } = &self.cell.function else { unreachable!() };
        let lib = &self.library;
        let vdd = self.corner.vdd;
        let slews = lib.constraint_slews();
        let light = lib.loads()[0];
        let mut table = Vec::new();
        let mut guess: Option<f64> = None;
        for &data_slew in &slews {
            let mut row = Vec::new();
            for &enable_slew in &slews {
                let longest = ramp(data_slew).max(ramp(enable_slew));
                let settle = longest + lib.settle();
                let node = format!("v({})", output.to_ascii_lowercase());
                // The data's edge comes `gap` before the enable's falling edge for setup, and after it for hold.
                let trial = |gap: f64| -> (Run, f64, f64) {
                    let offset = if kind == Kind::Setup { -gap } else { gap };
                    let enable_at = 0.1e-9 + longest + (-offset).max(0.0);
                    let data_at = enable_at + offset;
                    let mut run = Run::new(light, enable_at.max(data_at) + settle, settle);
                    run.wave(enable, wave(true, &[(enable_at, enable_slew)], vdd));
                    run.wave(data, wave(!data_rises, &[(data_at, data_slew)], vdd));
                    (run, enable_at, data_at)
                };
                let reference = if kind == Kind::Setup {
                    let (mut run, _, data_at) = trial(settle);
                    run.measure("reference", delay(data, data_rises, output, data_rises, data_at - ramp(data_slew) / 2.0, vdd));
                    session.run(&run.commands(output), &run.names)?["reference"]
                } else {
                    0.0
                };
                let mut works = |gap: f64| -> Result<bool, String> {
                    let (mut run, enable_at, data_at) = trial(gap);
                    let end = run.stop;
                    run.measure("end", at(&node, end));
                    if kind == Kind::Setup {
                        run.measure("late", at(&node, data_at + (1.0 + lib.push_out) * reference));
                        let found = session.run(&run.commands(output), &run.names)?;
                        Ok(took(data_rises, found["late"], found["end"], vdd, lib.disturbance))
                    } else {
                        let from = enable_at - ramp(enable_slew) / 2.0;
                        run.measure("highest", format!("max {node} from={from:e} to={end:e}"));
                        run.measure("lowest", format!("min {node} from={from:e} to={end:e}"));
                        let found = session.run(&run.commands(output), &run.names)?;
                        // The stored value is the data's old one.
                        Ok(stood(!data_rises, found["highest"], found["lowest"], vdd, lib.disturbance))
                    }
                };
                let span = 64e-12;
                let (fails, passes) = match guess {
                    Some(g) => (g - span, g + span),
                    None => (-2e-9, 2e-9),
                };
                let found = least_passing(fails, passes, lib.resolution(), 8, &mut works)
                    .map_err(|e| format!("{}: {kind:?} at slews {data_slew:e} and {enable_slew:e}: {e}", session.folder.display()))?;
                guess = Some(found);
                row.push(found);
            }
            table.push(row);
        }
        Ok(if data_rises { [table, Vec::new()] } else { [Vec::new(), table] })
    }

    /// The least high pulse of the enable that stores a new value, the greater over both values.
    fn pulse(&self, session: &mut Session) -> Result<Vec<f64>, String> {
        let Function::Latch { data, enable, output } = &self.cell.function else { unreachable!() };
        let lib = &self.library;
        let vdd = self.corner.vdd;
        let light = lib.loads()[0];
        let mut widths = Vec::new();
        for &slew in &lib.constraint_slews() {
            let mut greatest: f64 = 0.0;
            for value in [true, false] {
                let settle = lib.window(slew);
                // enable falls, data takes the value, then the pulse
                let trial = |width: f64| -> Run {
                    let first = 0.1e-9 + ramp(slew) / 2.0;
                    let rise = first + 2.0 * settle;
                    let stop = rise + width + settle;
                    let mut run = Run::new(light, stop, settle);
                    run.wave(enable, wave(true, &[(first, slew), (rise, slew), (rise + width, slew)], vdd));
                    run.wave(data, wave(!value, &[(first + settle, slew)], vdd));
                    run
                };
                let rise_at = 0.1e-9 + ramp(slew) / 2.0 + 2.0 * settle;
                let mut run = trial(settle);
                run.measure("reference", delay(enable, true, output, value, rise_at - ramp(slew) / 2.0, vdd));
                let reference = session.run(&run.commands(output), &run.names)?["reference"];
                let mut works = |width: f64| -> Result<bool, String> {
                    let mut run = trial(width);
                    let node = format!("v({})", output.to_ascii_lowercase());
                    run.measure("late", at(&node, rise_at + (1.0 + lib.push_out) * reference));
                    run.measure("end", at(&node, run.stop));
                    let found = session.run(&run.commands(output), &run.names)?;
                    Ok(took(value, found["late"], found["end"], vdd, lib.disturbance))
                };
                // A pulse is no shorter than its own edges.
                let shortest = ramp(slew) + lib.resolution();
                let found = if works(shortest)? {
                    shortest
                } else {
                    least_passing(shortest, shortest + settle, lib.resolution(), 4, &mut works)
                        .map_err(|e| format!("{}: pulse at slew {slew:e}: {e}", session.folder.display()))?
                };
                greatest = greatest.max(found);
            }
            widths.push(greatest);
        }
        Ok(widths)
    }

    /// Leakage in every state, read at the end of a long quiet run.
    fn leakage(&self, session: &mut Session) -> Result<Vec<(String, f64)>, String> {
        let vdd = self.corner.vdd;
        let quick = self.library.slews()[0];
        let stop = 1e-6;
        let mut found = Vec::new();
        let states: Vec<(String, Vec<(String, Vec<(f64, f64)>)>, Vec<(String, bool)>)> = match &self.cell.function {
            Function::Physical => vec![],
            Function::Follower { input, .. } => [false, true]
                .iter()
                .map(|&high| {
                    let when = if high { input.clone() } else { format!("!{input}") };
                    (when, vec![(input.clone(), vec![(0.0, if high { vdd } else { 0.0 })])], vec![(input.clone(), high)])
                })
                .collect(),
            Function::Latch { data, enable, output } => {
                let mut states = Vec::new();
                for (d, g, q) in [(false, false, false), (false, false, true), (true, false, false), (true, false, true), (false, true, false), (true, true, true)] {
                    let word = |name: &str, high: bool| if high { name.to_string() } else { format!("!{name}") };
                    let when = format!("{}&{}&{}", word(data, d), word(enable, g), word(output, q));
                    let mut enable_edges = Vec::new();
                    let mut data_edges = Vec::new();
                    if !g {
                        enable_edges.push((1e-9, quick));
                        if d != q {
                            data_edges.push((2e-9, quick));
                        }
                    }
                    let waves = vec![(enable.clone(), wave(true, &enable_edges, vdd)), (data.clone(), wave(q, &data_edges, vdd))];
                    states.push((when, waves, vec![(data.clone(), d), (enable.clone(), g)]));
                }
                states
            }
        };
        let output = self.cell.outputs.first().cloned().unwrap_or_default();
        for (when, waves, levels) in states {
            let mut run = Run::new(self.library.loads()[0], stop, stop);
            for (pin, points) in waves {
                run.wave(&pin, points);
            }
            run.measure("supply", at("i(vvdd)", stop));
            for (pin, _) in &levels {
                run.measure(&format!("input_{}", pin.to_ascii_lowercase()), at(&format!("i(v{})", pin.to_ascii_lowercase()), stop));
            }
            let values = session.run(&run.commands(&output), &run.names)?;
            let mut sources = vec![(vdd, values["supply"])];
            for (pin, high) in &levels {
                sources.push((if *high { vdd } else { 0.0 }, values[&format!("input_{}", pin.to_ascii_lowercase())]));
            }
            found.push((when, source_power(&sources)));
        }
        Ok(found)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Setup,
    Hold,
}

/// Put the jobs' parts together by corner.
pub fn assemble(found: Vec<Found>) -> Result<BTreeMap<(String, String), CornerViews>, String> {
    let mut views: BTreeMap<(String, String), CornerViews> = BTreeMap::new();
    for f in found {
        let v = views.entry((f.cell.clone(), f.corner.clone())).or_default();
        let merge = |slot: &mut Option<[Table; 2]>, part: [Table; 2]| {
            let entry = slot.get_or_insert_with(Default::default);
            for (k, table) in part.into_iter().enumerate() {
                if !table.is_empty() {
                    entry[k] = table;
                }
            }
        };
        match f.part {
            Part::Arc(arc, passive, capacitance) => {
                v.arcs.push(arc);
                v.passive.extend(passive);
                v.capacitance.extend(capacitance);
            }
            Part::Setup(t) => merge(&mut v.setup, t),
            Part::Hold(t) => merge(&mut v.hold, t),
            Part::Pulse(p) => v.pulse = Some(p),
            Part::Leakage(l) => v.leakage = l,
        }
    }
    for ((cell, corner), v) in &views {
        check(v).map_err(|e| format!("{cell} at {corner}: {e}"))?;
    }
    Ok(views)
}

/// Tables that no working cell gives: a delay, slew, capacitance or leakage of zero or less, or a missing edge.
pub fn check(v: &CornerViews) -> Result<(), String> {
    for arc in &v.arcs {
        for (name, tables) in [("delay", &arc.delay), ("slew", &arc.slew)] {
            for table in tables {
                match extremes(table) {
                    Some((least, _)) if least > 0.0 => {}
                    Some((least, _)) => return Err(format!("a {name} from {} of {least:e} s", arc.related)),
                    None => return Err(format!("no {name} table from {}", arc.related)),
                }
            }
        }
    }
    for (name, table) in [("setup", &v.setup), ("hold", &v.hold)] {
        if table.as_ref().is_some_and(|t| t.iter().any(|t| t.is_empty())) {
            return Err(format!("the {name} table of one data edge is missing"));
        }
    }
    if let Some(&least) = v.pulse.iter().flatten().min_by(|a, b| a.total_cmp(b)) {
        if least <= 0.0 {
            return Err(format!("a pulse width of {least:e} s"));
        }
    }
    if let Some((pin, c)) = v.capacitance.iter().find(|(_, c)| **c <= 0.0) {
        return Err(format!("capacitance {c:e} F on {pin}"));
    }
    if let Some((when, p)) = v.leakage.iter().find(|(_, p)| *p <= 0.0) {
        return Err(format!("leakage {p:e} W when {when}"));
    }
    Ok(())
}

/// A cell's bench at a corner, from the project's files.
pub fn bench(root: &Path, name: &str, corner: &Corner, library: &Library, template: &str, spiceinit: &str, pdk_root: &Path) -> Result<Bench, String> {
    let netlist = Netlist::load(&root.join(format!("cells/{name}.cdl")))?;
    let description = CellFile::load(&root.join(format!("cells/{name}.toml")))?;
    let function = Function::of(&netlist, &description)?;
    let extracted = root.join(format!("build/extracted/{name}.spice"));
    if !extracted.exists() {
        return Err(format!("{}: missing; run signoff extract first", extracted.display()));
    }
    let lef = root.join(format!("build/lef/{name}.lef"));
    let area = lef_area(&std::fs::read_to_string(&lef).map_err(|e| format!("{}: {e}", lef.display()))?)
        .ok_or(format!("{}: no SIZE", lef.display()))?;
    let pick = |d: Direction| netlist.ports.iter().filter(|p| netlist.directions[*p] == d).cloned().collect::<Vec<_>>();
    let cell = Cell { name: name.to_string(), inputs: pick(Direction::Input), outputs: pick(Direction::Output), function, area };
    Ok(Bench {
        cell,
        corner: corner.clone(),
        library: library.clone(),
        netlist: extracted,
        folder: root.join("build/views/runs"),
        template: template.to_string(),
        spiceinit: spiceinit.to_string(),
        pdk_root: pdk_root.to_path_buf(),
        nodes: netlist.ports.iter().map(|p| p.to_ascii_lowercase()).collect(),
    })
}

/// Width times height from a LEF macro's SIZE line.
pub fn lef_area(text: &str) -> Option<f64> {
    let line = text.lines().find(|l| l.trim_start().starts_with("SIZE "))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        ["SIZE", w, "BY", h, ";"] => Some(w.parse::<f64>().ok()? * h.parse::<f64>().ok()?),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice;

    #[test]
    fn energy_less_leakage_and_the_load() {
        // 10 fC from 1.2 V over 2 ns with 1 nA of leakage, and 2 fF charged
        let energy = transition_energy(-10e-15, -1e-9, 2e-9, 1.2, 2e-15, true);
        let by_hand = 12e-15 - 2.4e-18 - 2.88e-15;
        assert!((energy - by_hand).abs() < 1e-21, "{energy:e}");
        let falling = transition_energy(-10e-15, -1e-9, 2e-9, 1.2, 2e-15, false);
        assert!((falling - (12e-15 - 2.4e-18)).abs() < 1e-21);
    }

    #[test]
    fn leakage_counts_every_source() {
        // 100 pA from the supply, and 5 pA into an input held high
        let watts = source_power(&[(1.2, -100e-12), (0.0, 3e-12), (1.2, -5e-12)]);
        assert!((watts - 126e-12).abs() < 1e-18);
    }

    fn threshold(t: f64, calls: &mut usize) -> impl FnMut(f64) -> Result<bool, String> + '_ {
        move |x| {
            *calls += 1;
            Ok(x >= t)
        }
    }

    #[test]
    fn bisection_ends_within_its_resolution() {
        for t in [10.3e-12, 10.999e-12, 11.001e-12, -37.5e-12] {
            let mut calls = 0;
            let found = least_passing(-100e-12, 100e-12, 1e-12, 0, &mut threshold(t, &mut calls)).unwrap();
            assert!(found >= t && found - t <= 1e-12, "{t:e}: {found:e}");
        }
    }

    #[test]
    fn a_bracket_just_past_the_resolution_takes_one_step() {
        let mut calls = 0;
        let found = least_passing(0.0, 1.0001e-12, 1e-12, 0, &mut threshold(0.4e-12, &mut calls)).unwrap();
        assert_eq!(calls, 3);
        assert!((found - 0.50005e-12).abs() < 1e-18);
        let mut calls = 0;
        least_passing(0.0, 1e-12, 1e-12, 0, &mut threshold(0.4e-12, &mut calls)).unwrap();
        assert_eq!(calls, 2);
    }

    #[test]
    fn a_wrong_bracket_widens_or_fails() {
        let mut calls = 0;
        let found = least_passing(0.0, 10e-12, 1e-12, 8, &mut threshold(45e-12, &mut calls)).unwrap();
        assert!(found >= 45e-12 && found - 45e-12 <= 1e-12);
        let mut calls = 0;
        let found = least_passing(0.0, 10e-12, 1e-12, 8, &mut threshold(-45e-12, &mut calls)).unwrap();
        assert!(found >= -45e-12 && found + 45e-12 <= 1e-12);
        let mut calls = 0;
        assert!(least_passing(0.0, 10e-12, 1e-12, 2, &mut threshold(1e-9, &mut calls)).unwrap_err().contains("fails still"));
        let mut calls = 0;
        assert!(least_passing(0.0, 10e-12, 1e-12, 2, &mut threshold(-1e-9, &mut calls)).unwrap_err().contains("works still"));
        assert!(least_passing(5.0, 5.0, 1.0, 2, &mut |_| Ok(true)).is_err());
    }

    #[test]
    fn a_failed_run_stops_the_bisection() {
        let mut count = 0;
        let mut works = |x: f64| {
            count += 1;
            if count == 3 {
                Err("run 3 failed".to_string())
            } else {
                Ok(x > 0.0)
            }
        };
        assert_eq!(least_passing(-8.0, 8.0, 1.0, 0, &mut works).unwrap_err(), "run 3 failed");
    }

    #[test]
    fn constraint_verdicts_just_past_their_limits() {
        // half of 1.2 V at the deadline, and 10% of the swing from the rail
        assert!(took(true, 0.601, 1.081, 1.2, 0.1));
        assert!(!took(true, 0.599, 1.081, 1.2, 0.1));
        assert!(!took(true, 0.601, 1.079, 1.2, 0.1));
        assert!(took(false, 0.599, 0.119, 1.2, 0.1));
        assert!(!took(false, 0.601, 0.119, 1.2, 0.1));
        assert!(!took(false, 0.599, 0.121, 1.2, 0.1));
        assert!(stood(false, 0.119, 0.0, 1.2, 0.1));
        assert!(!stood(false, 0.121, 0.0, 1.2, 0.1));
        assert!(stood(true, 1.2, 1.081, 1.2, 0.1));
        assert!(!stood(true, 1.2, 1.079, 1.2, 0.1));
    }

    #[test]
    fn extremes_in_both_orders() {
        assert_eq!(extremes(&[vec![2.0, 1.0], vec![3.0]]), Some((1.0, 3.0)));
        assert_eq!(extremes(&[vec![3.0], vec![1.0, 2.0]]), Some((1.0, 3.0)));
        assert_eq!(extremes(&[]), None);
    }

    fn one_arc(delay: f64) -> CornerViews {
        let table = vec![vec![0.1e-9, 0.2e-9], vec![delay, 0.3e-9]];
        let arc = Arc {
            related: "A".into(),
            timing: Timing::Combinational { inverting: true },
            delay: [table.clone(), table.clone()],
            slew: [table.clone(), table.clone()],
            energy: [table.clone(), table],
        };
        CornerViews { arcs: vec![arc], ..Default::default() }
    }

    #[test]
    fn tables_of_a_broken_cell_fail() {
        assert!(check(&one_arc(0.15e-9)).is_ok());
        assert!(check(&one_arc(0.0)).unwrap_err().contains("delay"));
        assert!(check(&one_arc(-1e-12)).is_err());
        let mut v = one_arc(0.15e-9);
        v.arcs[0].slew[1] = Vec::new();
        assert!(check(&v).unwrap_err().contains("no slew"));
        let mut v = one_arc(0.15e-9);
        v.setup = Some([vec![vec![1e-12]], Vec::new()]);
        assert!(check(&v).unwrap_err().contains("setup"));
        let mut v = one_arc(0.15e-9);
        v.leakage = vec![("A".into(), 1e-12), ("!A".into(), 0.0)];
        assert!(check(&v).unwrap_err().contains("!A"));
    }

    /// The follower's runs on a buffer of switches: 2 fF inside charged from VDD on the rise,
    /// 3 fF on the input and 1.2 G ohm across the supply. The loose options of the arc runs
    /// lose about 0.6% of the supply's charge, hence 3% and the lightest load.
    #[test]
    fn energy_capacitance_and_leakage_of_a_known_supply_current() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT"));
        let mut library = Library::load(&root.join("benches/views.toml")).unwrap();
        library.slews_ns = vec![0.05];
        library.loads_pf = vec![0.001];
        let corner = spice::corners(&root.join("signoff/ectal.limits.toml")).unwrap().remove(0);
        let function = Function::Follower { input: "A".into(), output: "Y".into(), inverting: false };
        let cell = Cell { name: "known_supply".into(), inputs: vec!["A".into()], outputs: vec!["Y".into()], function, area: 1.0 };
        let bench = Bench {
            cell,
            corner,
            library,
            netlist: root.join("tests/cases/views/known_supply.spice"),
            folder: root.join("build/test/views"),
            template: std::fs::read_to_string(root.join("benches/views/session.sp")).unwrap(),
            spiceinit: spice::spiceinit(&pdk_root).unwrap(),
            pdk_root,
            nodes: ["a", "y", "vdd", "vss"].iter().map(|s| s.to_string()).collect(),
        };
        let Part::Arc(arc, _, capacitance) = bench.run("arc").unwrap().part else { panic!("no arc") };
        let rise = arc.energy[0][0][0];
        let fall = arc.energy[1][0][0];
        assert!((rise - 2.88e-15).abs() < 0.03 * 2.88e-15, "rise {rise:e}");
        assert!(fall.abs() < 0.03 * 2.88e-15, "fall {fall:e}");
        assert!((capacitance["A"] - 3e-15).abs() < 0.01 * 3e-15, "{capacitance:?}");
        let Part::Leakage(states) = bench.run("leakage").unwrap().part else { panic!("no leakage") };
        for (when, watts) in states {
            assert!((watts - 1.2e-9).abs() < 0.01 * 1.2e-9, "{when}: {watts:e}");
        }
    }

    #[test]
    fn waves_ramp_about_their_middles() {
        let points = wave(false, &[(1e-9, 60e-12)], 1.2);
        assert_eq!(points.len(), 3);
        assert!((points[1].0 - 0.95e-9).abs() < 1e-18 && (points[2].0 - 1.05e-9).abs() < 1e-18);
        assert_eq!((points[1].1, points[2].1), (0.0, 1.2));
    }

    #[test]
    fn area_from_the_size_line() {
        assert!((lef_area("MACRO x\n    SIZE 1.44 BY 5.04 ;\n").unwrap() - 7.2576).abs() < 1e-9);
        assert_eq!(lef_area("SIZE 1.44 5.04 ;"), None);
        assert_eq!(lef_area(""), None);
    }
}
