//! CP-SAT models in the JSON form that solver/cpsat.py reads, and its replies.
//!
//! The core writes a model as integer variables with domains, linear constraints, clauses
//! and circuits, each optionally enforced by literals, and one objective. The shim solves
//! it with one worker, a fixed seed and a limit in deterministic time, and prints a reply
//! that we read back. Anything but an accepted status fails the cell with the status named.

use serde::Deserialize;
use serde_json::{json, Value};
use std::path::{Path, PathBuf};
use std::process::Command;

/// A literal: the variable's index, or its negation.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Lit {
    Pos(usize),
    Neg(usize),
}

impl Lit {
    fn code(self) -> i64 {
        match self {
            Lit::Pos(v) => v as i64,
            Lit::Neg(v) => -(v as i64) - 1,
        }
    }
}

#[derive(Debug, Default, Clone)]
pub struct Model {
    pub name: String,
    variables: Vec<Value>,
    constraints: Vec<Value>,
    objective: Vec<(usize, i64)>,
    hints: Vec<(usize, i64)>,
}

impl Model {
    pub fn new(name: &str) -> Model {
        Model { name: name.to_string(), ..Default::default() }
    }

    pub fn int(&mut self, name: &str, lo: i64, hi: i64) -> usize {
        self.variables.push(json!({"name": name, "domain": [lo, hi]}));
        self.variables.len() - 1
    }

    pub fn bool(&mut self, name: &str) -> usize {
        self.int(name, 0, 1)
    }

    fn lits(lits: &[Lit]) -> Vec<i64> {
        lits.iter().map(|l| l.code()).collect()
    }

    /// lo <= sum(coeff * var) <= hi, where all of `enforce` hold.
    pub fn linear(&mut self, terms: &[(usize, i64)], lo: i64, hi: i64, enforce: &[Lit]) {
        let vars: Vec<usize> = terms.iter().map(|t| t.0).collect();
        let coeffs: Vec<i64> = terms.iter().map(|t| t.1).collect();
        self.constraints.push(json!({
            "linear": {"vars": vars, "coeffs": coeffs, "lo": lo, "hi": hi},
            "enforce": Model::lits(enforce),
        }));
    }

    pub fn clause(&mut self, lits: &[Lit]) {
        self.constraints.push(json!({"clause": Model::lits(lits)}));
    }

    pub fn at_most_one(&mut self, lits: &[Lit]) {
        self.constraints.push(json!({"at_most_one": Model::lits(lits)}));
    }

    /// A Hamiltonian circuit over nodes 0..n, each arc (tail, head, literal).
    pub fn circuit(&mut self, arcs: &[(usize, usize, Lit)]) {
        let arcs: Vec<Value> = arcs.iter().map(|(t, h, l)| json!([t, h, l.code()])).collect();
        self.constraints.push(json!({"circuit": arcs}));
    }

    pub fn minimise(&mut self, terms: &[(usize, i64)]) {
        self.objective.extend_from_slice(terms);
    }

    /// A value for the search to start from.
    pub fn hint(&mut self, var: usize, value: i64) {
        self.hints.push((var, value));
    }

    pub fn to_json(&self, deterministic_limit: f64, seed: i64) -> Value {
        json!({
            "name": self.name,
            "variables": self.variables,
            "constraints": self.constraints,
            "objective": {
                "vars": self.objective.iter().map(|t| t.0).collect::<Vec<_>>(),
                "coeffs": self.objective.iter().map(|t| t.1).collect::<Vec<_>>(),
            },
            "hints": {
                "vars": self.hints.iter().map(|t| t.0).collect::<Vec<_>>(),
                "values": self.hints.iter().map(|t| t.1).collect::<Vec<_>>(),
            },
            "parameters": {"seed": seed, "workers": 1, "max_deterministic_time": deterministic_limit},
        })
    }
}

#[derive(Debug, Clone, Deserialize)]
pub struct Reply {
    pub status: String,
    #[serde(default)]
    pub values: Vec<i64>,
    pub deterministic_time: f64,
    pub variables: usize,
    pub constraints: usize,
}

/// What one solve reported, for the build log.
#[derive(Debug, Clone)]
pub struct Solve {
    pub model: String,
    /// What the solve decides: width, width without pairs, share, order or route
    pub role: &'static str,
    pub status: String,
    pub variables: usize,
    pub constraints: usize,
    pub deterministic_time: f64,
}

impl std::fmt::Display for Solve {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            f,
            "{} {} with {} variables, {} constraints, {:.4} deterministic s",
            self.model, self.status, self.variables, self.constraints, self.deterministic_time
        )
    }
}

impl Reply {
    pub fn record(&self, model: &str, role: &'static str) -> Solve {
        Solve {
            model: model.to_string(),
            role,
            status: self.status.clone(),
            variables: self.variables,
            constraints: self.constraints,
            deterministic_time: self.deterministic_time,
        }
    }

    pub fn value(&self, var: usize) -> i64 {
        self.values[var]
    }
}

pub struct Solver {
    pub python: PathBuf,
    pub shim: PathBuf,
    pub work: PathBuf,
    pub seed: i64,
}

impl Solver {
    /// The project's shim under its virtual environment, unless ECTAL_PYTHON names another interpreter.
    pub fn for_project(root: &Path, work: &Path) -> Solver {
        let python = std::env::var_os("ECTAL_PYTHON")
            .map(PathBuf::from)
            .unwrap_or_else(|| root.join(".venv/bin/python"));
        Solver { python, shim: root.join("solver/cpsat.py"), work: work.to_path_buf(), seed: 1 }
    }

    /// Solves and returns the reply only when its status is one of `accept`.
    pub fn solve(&self, model: &Model, limit: f64, accept: &[&str]) -> Result<Reply, String> {
        // FEASIBLE is a complete answer to a decision question only; an optimisation stopped there is a time-out
        if !model.objective.is_empty() && accept.contains(&"FEASIBLE") {
            return Err(format!("{}: an optimisation takes only OPTIMAL", model.name));
        }
        std::fs::create_dir_all(&self.work).map_err(|e| format!("{}: {e}", self.work.display()))?;
        let path = self.work.join(format!("{}.json", model.name));
        let text = serde_json::to_string(&model.to_json(limit, self.seed)).unwrap();
        std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
        let output = Command::new(&self.python)
            .arg(&self.shim)
            .arg(&path)
            .output()
            .map_err(|e| format!("{}: solver did not start: {e}", model.name))?;
        // keep the reply beside its model for a look at a failed cell
        let _ = std::fs::write(path.with_extension("reply.json"), &output.stdout);
        read_reply(&model.name, output.status.code(), &output.stdout, &output.stderr, accept)
    }
}

pub fn read_reply(
    name: &str,
    code: Option<i32>,
    stdout: &[u8],
    stderr: &[u8],
    accept: &[&str],
) -> Result<Reply, String> {
    if code != Some(0) {
        let tail = String::from_utf8_lossy(stderr);
        let tail = tail.lines().last().unwrap_or("");
        return Err(format!("{name}: solver exited with {code:?}: {tail}"));
    }
    let reply: Reply = serde_json::from_slice(stdout)
        .map_err(|e| format!("{name}: solver reply does not parse: {e}"))?;
    if !accept.contains(&reply.status.as_str()) {
        return Err(format!("{name}: solver status {}, accepted only {}", reply.status, accept.join(" or ")));
    }
    let found = matches!(reply.status.as_str(), "OPTIMAL" | "FEASIBLE");
    if found && reply.values.len() != reply.variables {
        return Err(format!("{name}: solver reply holds {} values for {} variables", reply.values.len(), reply.variables));
    }
    Ok(reply)
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub fn solver(test: &str) -> Solver {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        Solver::for_project(root, &root.join("build/test").join(test))
    }

    /// A Golomb ruler of `marks`: a first ruler comes fast, the proof of the shortest does not.
    fn golomb(marks: usize) -> Model {
        let mut m = Model::new(&format!("golomb{marks}"));
        let top = (marks * marks) as i64;
        let x: Vec<usize> = (0..marks).map(|i| m.int(&format!("x{i}"), 0, top)).collect();
        m.linear(&[(x[0], 1)], 0, 0, &[]);
        for i in 1..marks {
            m.linear(&[(x[i], 1), (x[i - 1], -1)], 1, top, &[]);
        }
        let mut pairs = Vec::new();
        for a in 0..marks {
            for b in a + 1..marks {
                pairs.push((a, b));
            }
        }
        for (i, &(a, b)) in pairs.iter().enumerate() {
            for &(c, d) in &pairs[i + 1..] {
                let longer = m.bool("longer");
                let terms = [(x[b], 1), (x[a], -1), (x[d], -1), (x[c], 1)];
                m.linear(&terms, 1, top, &[Lit::Pos(longer)]);
                m.linear(&terms, -top, -1, &[Lit::Neg(longer)]);
            }
        }
        m.minimise(&[(x[marks - 1], 1)]);
        m
    }

    #[test]
    fn optimal_is_read() {
        let mut m = Model::new("small");
        let x = m.int("x", 0, 10);
        let y = m.int("y", 0, 10);
        let b = m.bool("b");
        m.linear(&[(x, 1), (y, 1)], 7, 100, &[]);
        m.linear(&[(x, 1)], 5, 10, &[Lit::Pos(b)]);
        m.clause(&[Lit::Pos(b)]);
        m.minimise(&[(x, 2), (y, 3)]);
        let reply = solver("optimal").solve(&m, 10.0, &["OPTIMAL"]).unwrap();
        assert_eq!((reply.value(x), reply.value(y)), (7, 0));
    }

    #[test]
    fn infeasible_fails_named() {
        let mut m = Model::new("infeasible");
        let x = m.int("x", 0, 3);
        m.linear(&[(x, 1)], 5, 9, &[]);
        let err = solver("infeasible").solve(&m, 10.0, &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("status INFEASIBLE"), "{err}");
    }

    #[test]
    fn unknown_at_the_limit_fails_named() {
        let err = solver("unknown").solve(&golomb(8), 0.001, &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("status UNKNOWN"), "{err}");
    }

    #[test]
    fn an_optimisation_never_takes_feasible() {
        let err = solver("optimisation").solve(&golomb(4), 10.0, &["OPTIMAL", "FEASIBLE"]).unwrap_err();
        assert!(err.contains("an optimisation takes only OPTIMAL"), "{err}");
    }

    #[test]
    fn feasible_at_the_limit_fails_named() {
        let err = solver("feasible").solve(&golomb(8), 0.05, &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("status FEASIBLE"), "{err}");
        let canned = br#"{"status": "FEASIBLE", "objective": 3, "values": [3], "deterministic_time": 0.05, "variables": 1, "constraints": 0}"#;
        let err = read_reply("cell", Some(0), canned, b"", &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("status FEASIBLE"), "{err}");
    }

    #[test]
    fn non_zero_exit_fails() {
        let err = read_reply("cell", Some(1), b"", b"Traceback\nValueError: bad\n", &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("exited") && err.contains("ValueError"), "{err}");
        let mut s = solver("exit");
        s.shim = PathBuf::from("/nonexistent/cpsat.py");
        let err = s.solve(&Model::new("exit"), 1.0, &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("exited"), "{err}");
    }

    #[test]
    fn cut_reply_fails() {
        let full = br#"{"status": "OPTIMAL", "objective": 0, "values": [1, 2], "deterministic_time": 0.1, "variables": 2, "constraints": 0}"#;
        assert!(read_reply("cell", Some(0), full, b"", &["OPTIMAL"]).is_ok());
        let err = read_reply("cell", Some(0), &full[..40], b"", &["OPTIMAL"]).unwrap_err();
        assert!(err.contains("does not parse"), "{err}");
        let short = br#"{"status": "OPTIMAL", "objective": 0, "values": [1], "deterministic_time": 0.1, "variables": 2, "constraints": 0}"#;
        assert!(read_reply("cell", Some(0), short, b"", &["OPTIMAL"]).is_err());
    }
}
