//! CDL netlists with the kit's device names, and the cell description beside each.

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

pub const NMOS: &str = "sg13_lv_nmos";
pub const PMOS: &str = "sg13_lv_pmos";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Channel {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub channel: Channel,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    /// Total width, length, fingers; lengths in nm
    pub w: i64,
    pub l: i64,
    pub ng: i64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, Direction>,
    pub devices: Vec<Device>,
}

pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

impl Netlist {
    pub fn load(path: &Path) -> Result<Netlist, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        Netlist::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<Netlist, String> {
        // join continuation lines, keeping the number of each statement's first line
        let mut lines: Vec<(usize, String)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = raw.trim();
            if let Some(rest) = line.strip_prefix('+') {
                match lines.last_mut() {
                    Some((_, last)) => {
                        last.push(' ');
                        last.push_str(rest.trim());
                    }
                    None => return Err(format!("{file}:{}: continuation with nothing before it", index + 1)),
                }
            } else {
                lines.push((index + 1, line.to_string()));
            }
        }
        let mut netlist: Option<Netlist> = None;
        let mut ended = false;
        for (number, line) in lines {
            let at = |msg: &str| format!("{file}:{number}: {msg}: {line}");
            let upper = line.to_ascii_uppercase();
            if line.is_empty() {
                continue;
            }
            if let Some(info) = upper.strip_prefix("*.PININFO") {
                let cell = netlist.as_mut().ok_or_else(|| at("PININFO outside a subcircuit"))?;
                let original = &line[line.len() - info.len()..];
                for item in original.split_whitespace() {
                    let (pin, dir) = item.rsplit_once(':').ok_or_else(|| at("garbled PININFO"))?;
                    let dir = match dir.to_ascii_uppercase().as_str() {
                        "I" => Direction::Input,
                        "O" => Direction::Output,
                        "B" => Direction::Inout,
                        _ => return Err(at("garbled PININFO direction")),
                    };
                    cell.directions.insert(pin.to_string(), dir);
                }
                continue;
            }
            if line.starts_with('*') {
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            if upper.starts_with(".SUBCKT") {
                if netlist.is_some() {
                    return Err(at("a second subcircuit"));
                }
                if words.len() < 2 {
                    return Err(at("subcircuit without a name"));
                }
                netlist = Some(Netlist {
                    name: words[1].to_string(),
                    ports: words[2..].iter().map(|w| w.to_string()).collect(),
                    directions: BTreeMap::new(),
                    devices: Vec::new(),
                });
            } else if upper.starts_with(".ENDS") {
                if netlist.is_none() || ended {
                    return Err(at(".ENDS without a subcircuit"));
                }
                ended = true;
            } else if upper.starts_with('M') {
                let cell = netlist.as_mut().filter(|_| !ended).ok_or_else(|| at("device outside a subcircuit"))?;
                cell.devices.push(parse_device(&words).map_err(|e| at(&e))?);
            } else {
                return Err(at("not a line of a CDL subcircuit"));
            }
        }
        let netlist = netlist.ok_or_else(|| format!("{file}: no subcircuit"))?;
        if !ended {
            return Err(format!("{file}: subcircuit {} has no .ENDS", netlist.name));
        }
        for port in &netlist.ports {
            if !netlist.directions.contains_key(port) {
                return Err(format!("{file}: port {port} has no PININFO direction"));
            }
        }
        Ok(netlist)
    }

    pub fn is_supply(net: &str) -> bool {
        SUPPLIES.contains(&net)
    }

    /// Signal ports, in port order.
    pub fn signal_ports(&self) -> Vec<String> {
        self.ports.iter().filter(|p| !Netlist::is_supply(p)).cloned().collect()
    }
}

fn parse_device(words: &[&str]) -> Result<Device, String> {
    if words.len() < 6 {
        return Err("a device needs drain, gate, source, bulk and model".into());
    }
    let channel = match words[5] {
        NMOS => Channel::N,
        PMOS => Channel::P,
        other => return Err(format!("device model {other} is not {NMOS} or {PMOS}")),
    };
    let mut params = BTreeMap::new();
    for word in &words[6..] {
        let (key, value) = word.split_once('=').ok_or("garbled parameter")?;
        params.insert(key.to_ascii_lowercase(), value.to_string());
    }
    let length = |key: &str| -> Result<i64, String> {
        let text = params.get(key).ok_or(format!("parameter {key} missing"))?;
        let nm = parse_length(text).ok_or(format!("parameter {key}={text} is not a length"))?;
        if nm <= 0 {
            return Err(format!("parameter {key}={text} is not positive"));
        }
        Ok(nm)
    };
    let count = |key: &str| -> Result<i64, String> {
        match params.get(key) {
            None => Ok(1),
            Some(text) => match text.parse::<i64>() {
                Ok(n) if n >= 1 => Ok(n),
                _ => Err(format!("parameter {key}={text} is not a count")),
            },
        }
    };
    if count("m")? != 1 {
        return Err("m other than 1 is not supported; use ng".into());
    }
    for key in params.keys() {
        if !["w", "l", "ng", "m"].contains(&key.as_str()) {
            return Err(format!("unknown parameter {key}"));
        }
    }
    Ok(Device {
        name: words[0].to_string(),
        channel,
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        w: length("w")?,
        l: length("l")?,
        ng: count("ng")?,
    })
}

/// A SPICE length ("0.74u", "740n", "7.4e-7") in nm, on the 5 nm grid.
pub fn parse_length(text: &str) -> Option<i64> {
    let lower = text.to_ascii_lowercase();
    let (number, scale) = match lower.chars().last()? {
        'u' => (&lower[..lower.len() - 1], 1e3),
        'n' => (&lower[..lower.len() - 1], 1.0),
        'p' => (&lower[..lower.len() - 1], 1e-3),
        _ => (lower.as_str(), 1e9),
    };
    let value: f64 = number.parse().ok()?;
    let nm = value * scale;
    if !nm.is_finite() {
        return None;
    }
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % 5 != 0 {
        return None;
    }
    Some(rounded as i64)
}

#[derive(Debug, Clone, Deserialize, Default)]
#[serde(deny_unknown_fields)]
pub struct CellFile {
    /// "logic" cells are generated from their netlist, "tap" and "fill" from the template alone
    pub kind: String,
    #[serde(default)]
    pub storage: Vec<String>,
    #[serde(default)]
    pub sensitive: Vec<[String; 2]>,
    /// Shared input junctions that float on one stored value, struck with both signs
    #[serde(default)]
    pub junctions: Vec<String>,
    /// Diffusion nets that a device conducting with the clock stopped joins to a storage node
    #[serde(default)]
    pub joined: BTreeMap<String, Vec<String>>,
    /// Sites of a tap or fill cell
    #[serde(default)]
    pub sites: Option<i64>,
    /// Gate lines that an n-channel and a p-channel finger must share for the cell to route
    #[serde(default)]
    pub shared_lines: Option<usize>,
    /// Each output of a combinational cell and its function, such as Y = "!A"
    #[serde(default)]
    pub function: BTreeMap<String, String>,
    /// The pins of a positive-level latch
    #[serde(default)]
    pub latch: Option<LatchPins>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LatchPins {
    pub data: String,
    pub enable: String,
    pub output: String,
}

impl CellFile {
    /// A storage node and the diffusions joined to it.
    pub fn group(&self, node: &str) -> Vec<String> {
        let mut nets = vec![node.to_string()];
        nets.extend(self.joined.get(node).into_iter().flatten().cloned());
        nets
    }

    pub fn load(path: &Path) -> Result<CellFile, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        let cell: CellFile = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
        match cell.kind.as_str() {
            "logic" if cell.shared_lines.is_some() => {}
            "logic" => return Err(format!("{}: a logic cell states its shared_lines", path.display())),
            "tap" | "fill" if cell.sites.unwrap_or(0) >= 1 => {}
            "tap" | "fill" => return Err(format!("{}: a {} cell needs sites", path.display(), cell.kind)),
            other => return Err(format!("{}: unknown kind {other}", path.display())),
        }
        Ok(cell)
    }

    pub fn check_against(&self, netlist: &Netlist) -> Result<(), String> {
        let nets = netlist_nets(netlist);
        for node in self.storage.iter().chain(self.sensitive.iter().flatten()) {
            if !nets.contains_key(node) {
                return Err(format!("{}: node {node} is not a net of the netlist", netlist.name));
            }
        }
        for [a, b] in &self.sensitive {
            if a == b {
                return Err(format!("{}: sensitive pair {a} {b} names one node twice", netlist.name));
            }
        }
        for (node, joined) in &self.joined {
            if !self.storage.contains(node) {
                return Err(format!("{}: joined diffusions of {node}, which is no storage node", netlist.name));
            }
            for net in joined {
                if !nets.contains_key(net) {
                    return Err(format!("{}: {net}, joined to {node}, is not a net of the netlist", netlist.name));
                }
            }
        }
        for port in &netlist.ports {
            if !nets.contains_key(port) && !Netlist::is_supply(port) {
                return Err(format!("{}: port {port} reaches no device", netlist.name));
            }
        }
        Ok(())
    }
}

/// Terminal count of every net.
pub fn netlist_nets(netlist: &Netlist) -> BTreeMap<String, usize> {
    let mut nets = BTreeMap::new();
    for d in &netlist.devices {
        for net in [&d.drain, &d.gate, &d.source] {
            *nets.entry(net.clone()).or_insert(0) += 1;
        }
    }
    nets
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV: &str = "\
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=130n
.ENDS
";

    #[test]
    fn reads_an_inverter() {
        let n = Netlist::parse(INV, "inv.cdl").unwrap();
        assert_eq!(n.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(n.devices.len(), 2);
        assert_eq!(n.devices[1].w, 1120);
        assert_eq!(n.devices[1].l, 130);
        assert_eq!(n.devices[1].channel, Channel::P);
        assert_eq!(n.directions["Y"], Direction::Output);
    }

    #[test]
    fn garbled_line_is_named() {
        let bad = INV.replace("MN0 Y A VSS VSS sg13_lv_nmos w=0.74u", "MN0 Y A VSS VSS sg13_lv_nmos w=0.74q");
        let err = Netlist::parse(&bad, "inv.cdl").unwrap_err();
        assert!(err.starts_with("inv.cdl:3:"), "{err}");
        let bad = INV.replace("MN0", "RX0");
        let err = Netlist::parse(&bad, "inv.cdl").unwrap_err();
        assert!(err.starts_with("inv.cdl:3:"), "{err}");
    }

    #[test]
    fn other_models_are_refused() {
        let bad = INV.replace("sg13_lv_nmos", "nokit_nmos");
        let err = Netlist::parse(&bad, "inv.cdl").unwrap_err();
        assert!(err.contains("nokit_nmos") && err.contains("inv.cdl:3"), "{err}");
    }

    #[test]
    fn missing_ends_fails() {
        let err = Netlist::parse(&INV.replace(".ENDS", ""), "inv.cdl").unwrap_err();
        assert!(err.contains(".ENDS"), "{err}");
    }

    #[test]
    fn missing_direction_fails() {
        let err = Netlist::parse(&INV.replace(" Y:O", ""), "inv.cdl").unwrap_err();
        assert!(err.contains("port Y"), "{err}");
    }

    #[test]
    fn garbled_description_fails() {
        let dir = std::env::temp_dir().join(format!("ectal-cell-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("cell.toml");
        for bad in ["kind = \"latch\"\n", "kind = \"tap\"\n", "kind = logic\n", "kind = \"logic\"\n", "kind = \"logic\"\nshared_lines = -1\n"] {
            std::fs::write(&path, bad).unwrap();
            assert!(CellFile::load(&path).is_err(), "{bad}");
        }
        let inv = Netlist::parse(INV, "inv.cdl").unwrap();
        let cell = CellFile { kind: "logic".into(), sensitive: vec![["Y".into(), "q9".into()]], ..Default::default() };
        assert!(cell.check_against(&inv).unwrap_err().contains("q9"));
    }

    /// Diffusion nets joined to `node` through devices that the given gate levels turn on, not
    /// past a supply or a clock net, which its driver holds.
    fn joined(netlist: &Netlist, levels: &BTreeMap<&str, bool>, clocks: &[&str], node: &str) -> Vec<String> {
        let mut found = vec![node.to_string()];
        let mut next = 0;
        while next < found.len() {
            let at = found[next].clone();
            next += 1;
            if clocks.contains(&at.as_str()) {
                continue;
            }
            for d in &netlist.devices {
                let on = levels.get(d.gate.as_str()).is_some_and(|&high| high == (d.channel == Channel::N));
                if !on {
                    continue;
                }
                for (a, b) in [(&d.drain, &d.source), (&d.source, &d.drain)] {
                    if *a == at && !Netlist::is_supply(b) && !found.contains(b) {
                        found.push(b.clone());
                    }
                }
            }
        }
        found.remove(0);
        found.retain(|net| !clocks.contains(&net.as_str()));
        found.sort();
        found
    }

    /// The joined diffusions of each storage node over both stored values with the clock stopped,
    /// against the lists of the cell's description.
    fn joined_follow_from_the_stopped_clock(cdl: &Path, description: &Path, clock: &[(&'static str, bool)], stored: &[&'static str]) {
        let netlist = Netlist::load(cdl).unwrap();
        let cell = CellFile::load(description).unwrap();
        cell.check_against(&netlist).unwrap();
        for node in &cell.storage {
            let mut derived: Vec<String> = Vec::new();
            for value in [false, true] {
                // q0 and q2 hold the inverse of q1 and q3
                let mut levels: BTreeMap<&str, bool> = clock.iter().copied().collect();
                for &net in stored {
                    levels.insert(net, (net == "q1" || net == "q3") == value);
                }
                let clocks: Vec<&str> = clock.iter().map(|c| c.0).collect();
                derived.extend(joined(&netlist, &levels, &clocks, node));
            }
            derived.sort();
            derived.dedup();
            let mut listed = cell.joined.get(node).cloned().unwrap_or_default();
            listed.sort();
            assert_eq!(listed, derived, "joined diffusions of {node} in {}", netlist.name);
        }
    }

    #[test]
    fn dice_joined_diffusions_follow_from_the_stopped_clock() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        // GATE low: CLKB high, CLK low
        let clock = [("GATE", false), ("CLKB", true), ("CLK", false)];
        joined_follow_from_the_stopped_clock(&root.join("ectal_dice_1.cdl"), &root.join("ectal_dice_1.toml"), &clock, &["q0", "q1", "q2", "q3"]);
        // the derivation sees a difference: with the clock running the other way, q0 joins ip and in
        let netlist = Netlist::load(&root.join("ectal_dice_1.cdl")).unwrap();
        let open = BTreeMap::from([("GATE", true), ("CLKB", false), ("CLK", true)]);
        assert_eq!(joined(&netlist, &open, &["GATE", "CLKB", "CLK"], "q0"), ["in", "ip", "q2"]);
    }

    #[test]
    fn isodice_joined_diffusions_follow_from_the_stopped_clock() {
        // GATE low: CLKB and CLKd high, CLK and CLKBd low; the keeper joins k1 to q1 holding 1 and k2 holding 0
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let clock = [("GATE", false), ("CLKB", true), ("CLK", false), ("CLKBd", false), ("CLKd", true)];
        let stored = ["q0", "q1", "q2", "q3"];
        for (cdl, description) in [("cells/ectal_isodice_1.cdl", "cells/ectal_isodice_1.toml"), ("tests/cases/isodice_uniform.cdl", "tests/cases/isodice_uniform.toml")] {
            joined_follow_from_the_stopped_clock(&root.join(cdl), &root.join(description), &clock, &stored);
        }
    }

    #[test]
    fn joined_nets_must_belong_to_storage_nodes_of_the_netlist() {
        let inv = Netlist::parse(INV, "inv.cdl").unwrap();
        let mut cell = CellFile { kind: "logic".into(), storage: vec!["Y".into()], ..Default::default() };
        cell.joined.insert("Y".into(), vec!["A".into()]);
        assert!(cell.check_against(&inv).is_ok());
        cell.joined.insert("Y".into(), vec!["f9".into()]);
        assert!(cell.check_against(&inv).unwrap_err().contains("f9"));
        cell.joined.clear();
        cell.joined.insert("A".into(), vec!["Y".into()]);
        assert!(cell.check_against(&inv).unwrap_err().contains("no storage node"));
    }

    #[test]
    fn lengths() {
        assert_eq!(parse_length("0.74u"), Some(740));
        assert_eq!(parse_length("740n"), Some(740));
        assert_eq!(parse_length("7.4e-7"), Some(740));
        assert_eq!(parse_length("0.7412u"), None);
        assert_eq!(parse_length("wide"), None);
    }
}
