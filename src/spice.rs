//! ngspice sessions for characterisation, and the pool of workers that runs them.
//!
//! A session starts `ngspice -p` on one deck in a run folder of its own, whose .spiceinit is
//! the kit's with one simulator thread. We send commands through the pipe and read the reply
//! up to an echoed end mark. Figures come back as "@ name = value" lines. A missing or
//! unparsed figure, an ngspice error line or an early exit fails the job with its folder named.

use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

const END: &str = "@@end";

/// A corner of the specification, as signoff/ectal.limits.toml states it.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
}

pub fn corners(limits: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(limits).map_err(|e| format!("{}: {e}", limits.display()))?;
    let value: toml::Value = toml::from_str(&text).map_err(|e| format!("{}: {e}", limits.display()))?;
    let table = value.get("corner").and_then(|c| c.as_array()).ok_or(format!("{}: no [[corner]]", limits.display()))?;
    let mut corners = Vec::new();
    for entry in table {
        let text = |key: &str, default: Option<&str>| -> Result<String, String> {
            match entry.get(key) {
                Some(v) => v.as_str().map(str::to_string).ok_or(format!("{}: corner {key} is not text", limits.display())),
                None => default.map(str::to_string).ok_or(format!("{}: a corner has no {key}", limits.display())),
            }
        };
        let number = |key: &str| -> Result<f64, String> {
            let v = entry.get(key).ok_or(format!("{}: a corner has no {key}", limits.display()))?;
            v.as_float().or(v.as_integer().map(|i| i as f64)).ok_or(format!("{}: corner {key} is not a number", limits.display()))
        };
        corners.push(Corner {
            name: text("name", None)?,
            process: text("process", None)?,
            vdd: number("vdd")?,
            temp: number("temp")?,
            res: text("res", Some("typ"))?,
            cap: text("cap", Some("typ"))?,
        });
    }
    Ok(corners)
}

/// The kit's .spiceinit with one simulator thread a run.
pub fn spiceinit(pdk_root: &Path) -> Result<String, String> {
    let path = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    let kit = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(format!("{kit}\nset num_threads=1\n"))
}

/// Every "@ name = value" line, which must hold a finite number and come once.
pub fn values(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix("@ ") else { continue };
        let parsed = rest.split_once(" = ").and_then(|(name, value)| {
            let name = name.trim();
            let value = value.trim().parse::<f64>().ok().filter(|v| v.is_finite())?;
            (!name.is_empty() && !name.contains(char::is_whitespace)).then(|| (name.to_string(), value))
        });
        let (name, value) = parsed.ok_or(format!("line does not parse: {}", line.trim()))?;
        if found.insert(name.clone(), value).is_some() {
            return Err(format!("{name} is printed twice"));
        }
    }
    Ok(found)
}

/// The figures `names` from a reply, failing on an ngspice error line or a missing figure.
pub fn reply(text: &str, names: &[String]) -> Result<BTreeMap<String, f64>, String> {
    if let Some(line) = text.lines().find(|l| l.trim_start().starts_with("Error") || l.contains("error:") || l.trim_end().ends_with("failed!")) {
        return Err(format!("ngspice: {}", line.trim()));
    }
    let found = values(text)?;
    for name in names {
        if !found.contains_key(name) {
            return Err(format!("no figure {name}"));
        }
    }
    Ok(found)
}

pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: std::fs::File,
    pub folder: PathBuf,
    pub runs: usize,
}

impl Session {
    /// Start ngspice on `deck` in `folder`, which is emptied first.
    pub fn open(folder: &Path, deck: &str, spiceinit: &str, pdk_root: &Path) -> Result<Session, String> {
        let fail = |e: std::io::Error| format!("{}: {e}", folder.display());
        if folder.exists() {
            std::fs::remove_dir_all(folder).map_err(fail)?;
        }
        std::fs::create_dir_all(folder).map_err(fail)?;
        std::fs::write(folder.join(".spiceinit"), spiceinit).map_err(fail)?;
        std::fs::write(folder.join("deck.sp"), deck).map_err(fail)?;
        let log = std::fs::File::create(folder.join("session.log")).map_err(fail)?;
        let mut child = Command::new("ngspice")
            .args(["-p", "deck.sp"])
            .current_dir(folder)
            .env("PDK_ROOT", pdk_root)
            .env("PDK", "ihp-sg13g2")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .map_err(|e| format!("{}: cannot start ngspice: {e}", folder.display()))?;
        let input = child.stdin.take().ok_or("no pipe to ngspice")?;
        let output = BufReader::new(child.stdout.take().ok_or("no pipe from ngspice")?);
        let mut session = Session { child, input, output, log, folder: folder.to_path_buf(), runs: 0 };
        session.send(&[])?;
        Ok(session)
    }

    fn send(&mut self, commands: &[String]) -> Result<String, String> {
        let folder = self.folder.display().to_string();
        let mut text = commands.join("\n");
        text += &format!("\necho {END}\n");
        self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()).map_err(|e| format!("{folder}: ngspice: {e}"))?;
        let mut reply = String::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|e| format!("{folder}: ngspice: {e}"))?;
            let _ = self.log.write_all(line.as_bytes());
            if read == 0 {
                return Err(format!("{folder}: ngspice ended before the end mark"));
            }
            if line.trim() == END {
                return Ok(reply);
            }
            reply += &line;
        }
    }

    /// One run: its commands, then the figures `names`.
    pub fn run(&mut self, commands: &[String], names: &[String]) -> Result<BTreeMap<String, f64>, String> {
        let mut all = commands.to_vec();
        all.extend(names.iter().map(|n| format!("echo \"@ {n} = $&{n}\"")));
        all.push("destroy all".into());
        let text = self.send(&all)?;
        self.runs += 1;
        reply(&text, names).map_err(|e| format!("{}: run {}: {e}", self.folder.display(), self.runs))
    }

    pub fn close(mut self) -> Result<usize, String> {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let status = self.child.wait().map_err(|e| format!("{}: {e}", self.folder.display()))?;
        if !status.success() {
            return Err(format!("{}: ngspice exited with {status}", self.folder.display()));
        }
        Ok(self.runs)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

/// Run the jobs on `workers` threads, each result in its job's place.
pub fn pool<T: Send>(jobs: Vec<Box<dyn FnOnce() -> T + Send + '_>>, workers: usize) -> Vec<T> {
    let count = jobs.len();
    let queue: Vec<Mutex<Option<Box<dyn FnOnce() -> T + Send + '_>>>> = jobs.into_iter().map(|j| Mutex::new(Some(j))).collect();
    let results: Vec<Mutex<Option<T>>> = (0..count).map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(count.max(1)) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, Ordering::SeqCst);
                if at >= count {
                    break;
                }
                let job = queue[at].lock().unwrap().take().unwrap();
                let result = job();
                *results[at].lock().unwrap() = Some(result);
            });
        }
    });
    results.into_iter().map(|r| r.into_inner().unwrap().unwrap()).collect()
}

/// The pool size from `--jobs`, else from ECTAL_JOBS, else the machine's cores.
pub fn workers(option: Option<&str>) -> Result<usize, String> {
    let variable = match (option, std::env::var("ECTAL_JOBS")) {
        (Some(_), _) | (None, Err(std::env::VarError::NotPresent)) => None,
        (None, Ok(value)) => Some(value),
        (None, Err(std::env::VarError::NotUnicode(value))) => return Err(format!("ECTAL_JOBS {value:?} is not a worker count")),
    };
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    pool_size(option, variable.as_deref(), cores)
}

/// The pool size from the option's value, else the variable's, else the cores. An empty
/// variable fails like a garbled one, since it was most likely meant to be set.
fn pool_size(option: Option<&str>, variable: Option<&str>, cores: usize) -> Result<usize, String> {
    let count = |name: &str, value: &str| match value.parse::<usize>() {
        Ok(0) => Err(format!("{name} {value}: the pool needs at least one worker")),
        Ok(n) if value.bytes().all(|b| b.is_ascii_digit()) => Ok(n),
        _ => Err(format!("{name} {value:?} is not a worker count")),
    };
    match (option, variable) {
        (Some(value), _) => count("--jobs", value),
        (None, Some(value)) => count("ECTAL_JOBS", value),
        (None, None) => Ok(cores),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn figures_are_read_from_their_lines() {
        let text = "ngspice 3 -> echo\ndr   =  3.1e-10 targ= 1e-9\n@ dr = 3.08529E-10\n@ e = -2.1e-14\n";
        let found = reply(text, &names(&["dr", "e"])).unwrap();
        assert_eq!(found["dr"], 3.08529e-10);
        assert_eq!(found["e"], -2.1e-14);
    }

    #[test]
    fn an_empty_reply_fails() {
        assert!(reply("", &names(&["dr"])).unwrap_err().contains("no figure dr"));
    }

    #[test]
    fn a_failed_measure_fails() {
        let text = "Error: &dx: no such variable.\n@ dx =\n";
        assert!(reply(text, &names(&["dx"])).unwrap_err().contains("Error"));
        let text = " meas tran dx find i(vvdd) at=6e-9 failed!\n@ dx = 1\n";
        assert!(reply(text, &names(&["dx"])).unwrap_err().contains("failed!"));
        assert!(values("@ dx =\n").unwrap_err().contains("does not parse"));
    }

    #[test]
    fn garbled_figures_fail() {
        for text in ["@ dr = 3.1e-10 ps\n", "@ dr 3.1e-10\n", "@ dr = nan\n", "@ = 1\n", "@ d r = 1\n"] {
            assert!(values(text).is_err(), "{text}");
        }
        assert!(values("@ dr = 1\n@ dr = 2\n").unwrap_err().contains("twice"));
    }

    #[test]
    fn the_pool_keeps_the_order_of_its_jobs() {
        let jobs: Vec<Box<dyn FnOnce() -> usize + Send>> = (0..20usize).map(|i| Box::new(move || i * i) as Box<dyn FnOnce() -> usize + Send>).collect();
        assert_eq!(pool(jobs, 3), (0..20).map(|i| i * i).collect::<Vec<_>>());
    }

    #[test]
    fn one_worker_runs_every_job_on_one_thread() {
        let workers = pool_size(None, Some("1"), 8).unwrap();
        assert_eq!(workers, 1);
        let jobs: Vec<Box<dyn FnOnce() -> std::thread::ThreadId + Send>> =
            (0..20).map(|_| Box::new(|| std::thread::current().id()) as Box<dyn FnOnce() -> std::thread::ThreadId + Send>).collect();
        let threads: std::collections::BTreeSet<String> = pool(jobs, workers).iter().map(|id| format!("{id:?}")).collect();
        assert_eq!(threads.len(), 1);
        // three jobs that wait for each other finish only on three threads at once
        let meeting = std::sync::Barrier::new(3);
        let jobs: Vec<Box<dyn FnOnce() -> std::thread::ThreadId + Send + '_>> = (0..3)
            .map(|_| {
                Box::new(|| {
                    meeting.wait();
                    std::thread::current().id()
                }) as Box<dyn FnOnce() -> std::thread::ThreadId + Send + '_>
            })
            .collect();
        let threads: std::collections::BTreeSet<String> = pool(jobs, 3).iter().map(|id| format!("{id:?}")).collect();
        assert_eq!(threads.len(), 3);
    }

    #[test]
    fn the_pool_size_comes_from_the_option_then_the_variable_then_the_cores() {
        assert_eq!(pool_size(None, None, 8), Ok(8));
        assert_eq!(pool_size(None, Some("3"), 8), Ok(3));
        assert_eq!(pool_size(Some("2"), Some("5"), 8), Ok(2));
        assert_eq!(pool_size(Some("5"), Some("2"), 8), Ok(5));
        assert_eq!(pool_size(Some("12"), None, 8), Ok(12));
        assert_eq!(pool_size(Some("1"), Some("abc"), 8), Ok(1));
    }

    #[test]
    fn a_bad_pool_size_fails_named() {
        assert_eq!(pool_size(Some("0"), None, 8).unwrap_err(), "--jobs 0: the pool needs at least one worker");
        assert_eq!(pool_size(None, Some("0"), 8).unwrap_err(), "ECTAL_JOBS 0: the pool needs at least one worker");
        for value in ["two", "-1", "3x", "", "+3", " 3", "99999999999999999999999"] {
            assert_eq!(pool_size(Some(value), Some("2"), 8).unwrap_err(), format!("--jobs {value:?} is not a worker count"));
            assert_eq!(pool_size(None, Some(value), 8).unwrap_err(), format!("ECTAL_JOBS {value:?} is not a worker count"));
        }
    }

    #[test]
    fn corners_come_from_the_limits() {
        let dir = std::env::temp_dir().join(format!("ectal-corners-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("limits.toml");
        std::fs::write(&path, "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.2\ntemp = 125\nres = \"wcs\"\n").unwrap();
        let found = corners(&path).unwrap();
        assert_eq!(found[0].temp, 125.0);
        assert_eq!((found[0].res.as_str(), found[0].cap.as_str()), ("wcs", "typ"));
        std::fs::write(&path, "[[corner]]\nname = \"ss\"\nvdd = 1.2\ntemp = 125\n").unwrap();
        assert!(corners(&path).unwrap_err().contains("process"));
        assert!(corners(&dir.join("missing.toml")).is_err());
    }
}
