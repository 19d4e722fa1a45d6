mod cell;
mod devices;
mod dims;
mod geom;
mod harden;
mod liberty;
mod netlist;
mod place;
mod report;
mod route;
mod rules;
mod solver;
mod spice;
mod template;
mod views;
mod writers;

use netlist::{CellFile, Netlist};
use place::Nearest;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: ectal build [--from DIR] [CELL ...] | ectal place [--from DIR] CELL ... | ectal views [--jobs N] CELL ... | ectal bench [--jobs N] seu|pair|hold|edge|second CELL [NODE ... CHARGE ... | NODE VALUE] | ectal template";

struct Project {
    root: PathBuf,
    /// Where CELL.cdl and CELL.toml are read from
    cells: PathBuf,
    rules: rules::Rules,
    template: template::Template,
    dims: dims::Dims,
}

impl Project {
    fn open(root: &Path) -> Result<Project, String> {
        let template = template::Template::load(&root.join("template/ectal12t.toml"))?;
        let pdk_root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
        let rules = rules::Rules::load(Path::new(&pdk_root), &template.kit)?;
        template.check(&rules)?;
        let dims = dims::Dims::from_rules(&rules)?;
        Ok(Project { root: root.to_path_buf(), cells: root.join("cells"), rules, template, dims })
    }

    fn cells(&self) -> Result<Vec<String>, String> {
        let dir = &self.cells;
        let mut names: Vec<String> = std::fs::read_dir(&dir)
            .map_err(|e| format!("{}: {e}", dir.display()))?
            .filter_map(|e| e.ok())
            .filter_map(|e| e.file_name().to_str().and_then(|n| n.strip_suffix(".cdl")).map(str::to_string))
            .collect();
        names.sort();
        Ok(names)
    }

    fn inputs(&self, name: &str) -> Result<(Netlist, CellFile, solver::Solver), String> {
        let path = self.cells.join(format!("{name}.cdl"));
        let netlist = Netlist::load(&path)?;
        if netlist.name != name {
            return Err(format!("{} holds subcircuit {}", path.display(), netlist.name));
        }
        let description = CellFile::load(&self.cells.join(format!("{name}.toml")))?;
        let solver = solver::Solver::for_project(&self.root, &self.root.join("build/solve"));
        Ok((netlist, description, solver))
    }

    fn build(&self, name: &str) -> Result<(), String> {
        let start = std::time::Instant::now();
        let (netlist, description, solver) = self.inputs(name)?;
        let built = cell::build(netlist, &description, &self.template, &self.dims, &solver)?;
        let gds = format!("build/gds/{name}.gds");
        writers::write_gds(&built, &self.rules, &self.root.join(&gds))?;
        let lef = writers::lef_text(&built, &self.template)?;
        write(&self.root.join(format!("build/lef/{name}.lef")), &lef)?;
        let digest = report::digest(&self.root.join(&gds))?;
        self.finish(&built, Some((&gds, &digest)), start)
    }

    /// Placement alone, whose report the drawn-spacing check reads
    fn place(&self, name: &str) -> Result<(), String> {
        let start = std::time::Instant::now();
        let (netlist, description, solver) = self.inputs(name)?;
        let built = cell::place_only(netlist, &description, &self.template, &self.dims, &solver)?;
        self.finish(&built, None, start)
    }

    /// Liberty at every corner and Verilog for each cell, from its extracted netlist
    fn views(&self, names: &[String], workers: usize) -> Result<(), String> {
        let start = std::time::Instant::now();
        let root = &self.root;
        let library = views::Library::load(&root.join("benches/views.toml"))?;
        let corners = spice::corners(&root.join("signoff/ectal.limits.toml"))?;
        let template_path = root.join("benches/views/session.sp");
        let template = std::fs::read_to_string(&template_path).map_err(|e| format!("{}: {e}", template_path.display()))?;
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?);
        let spiceinit = spice::spiceinit(&pdk_root)?;
        let mut benches = Vec::new();
        for name in names {
            for corner in &corners {
                benches.push(views::bench(root, name, corner, &library, &template, &spiceinit, &pdk_root)?);
            }
        }
        let mut jobs: Vec<Box<dyn FnOnce() -> Result<views::Found, String> + Send + '_>> = Vec::new();
        for bench in &benches {
            for job in bench.jobs() {
                jobs.push(Box::new(move || bench.run(job)));
            }
        }
        let count = jobs.len();
        let workers = workers.min(count.max(1));
        let results = spice::pool(jobs, workers);
        let mut found = Vec::new();
        let mut failures = Vec::new();
        for result in results {
            match result {
                Ok(f) => {
                    println!("{} at {}: {}, {} runs in {:.1} s", f.cell, f.corner, f.job, f.runs, f.seconds);
                    found.push(f);
                }
                Err(e) => failures.push(e),
            }
        }
        if !failures.is_empty() {
            return Err(failures.join("\n"));
        }
        let runs: usize = found.iter().map(|f| f.runs).sum();
        let seconds: f64 = found.iter().map(|f| f.seconds).sum();
        let assembled = views::assemble(found)?;
        for bench in benches.iter() {
            let key = (bench.cell.name.clone(), bench.corner.name.clone());
            let cell_views = assembled.get(&key).cloned().unwrap_or_default();
            let text = liberty::liberty(&bench.cell, &bench.corner, &cell_views, &library);
            write(&root.join(format!("build/lib/{}/{}.lib", bench.corner.name, bench.cell.name)), &text)?;
            if bench.corner.name == corners[0].name {
                write(&root.join(format!("build/verilog/{}.v", bench.cell.name)), &liberty::verilog(&bench.cell, &cell_views, &library))?;
            }
        }
        println!(
            "views of {} cells at {} corners: {count} jobs, {runs} runs, {seconds:.0} s of runs ({:.2} s a run) on {workers} workers, {:.0} s of wall time",
            names.len(),
            corners.len(),
            seconds / runs.max(1) as f64,
            start.elapsed().as_secs_f64()
        );
        Ok(())
    }

    fn finish(&self, built: &cell::Built, gds: Option<(&str, &str)>, start: std::time::Instant) -> Result<(), String> {
        let report = report::report(built, self.template.site_width, self.dims.grid, gds);
        let text = serde_json::to_string_pretty(&report).map_err(|e| e.to_string())?;
        write(&self.root.join(format!("build/report/{}.json", built.name)), &format!("{text}\n"))?;
        println!("{}; wall time {:.0} s", line(built, self.template.site_width), start.elapsed().as_secs_f64());
        Ok(())
    }
}

/// The build line: width, every solve, the nearest sensitive diffusions and the routing rounds.
fn line(built: &cell::Built, site: i64) -> String {
    let sites = built.width / site;
    let plural = if sites == 1 { "" } else { "s" };
    let mut line = format!("{}: {sites} site{plural} ({} um)", built.name, template::um(built.width));
    if let Some(p) = &built.placement {
        let shared = p.placed.iter().filter(|c| c.column.n.is_some() && c.column.p.is_some()).count();
        line += &format!(", {} without the sensitive pairs, {shared} shared gate lines", p.width_without_pairs / site);
    }
    let solves = built.placement.iter().flat_map(|p| p.solves.iter()).chain(built.routed.iter().flat_map(|r| r.solves.iter()));
    for solve in solves {
        line += &format!("; {solve}");
    }
    let model = built.placement.as_ref().and_then(|p| p.nearest.as_ref());
    for (nearest, how) in [(built.nearest.as_ref(), "as drawn"), (model, "in the placement model")] {
        if let Some(Nearest { nm, pair, nets: (a, b) }) = nearest {
            line += &format!("; nearest sensitive diffusions {:.4} um apart {how} ({pair}, {a} and {b})", nm / 1000.0);
        }
    }
    let seconds = |solves: &[solver::Solve]| solves.iter().map(|s| s.deterministic_time).sum::<f64>();
    if let Some(p) = &built.placement {
        line += &format!("; placement {:.1} deterministic s", seconds(&p.solves));
    }
    if let Some(routed) = &built.routed {
        line += &format!("; routing {:.1} deterministic s", seconds(&routed.solves));
        let plural = if routed.rounds == 1 { "" } else { "s" };
        line += &format!("; routing settled after {} round{plural} of negotiation", routed.rounds);
        let plural = if built.orders == 1 { "" } else { "s" };
        line += &format!(" on the last of {} order{plural} tried, at {sites} sites", built.orders);
    }
    line
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

/// A hardening bench as signoff runs it, in the folder and with the header and netlist that it gives
fn bench(root: &Path, kind: &str, cell: &str, arguments: &[String], workers: usize) -> Result<(), String> {
    let start = std::time::Instant::now();
    let variable = |name: &str| std::env::var(name).map_err(|_| format!("{name} is not set; signoff runs this bench"));
    let pdk_root = PathBuf::from(variable("PDK_ROOT")?);
    let template_path = root.join("benches/harden/strike.sp");
    let bench = harden::Bench {
        latch: harden::Latch::load(root, cell)?,
        settings: harden::Settings::load(&root.join("benches/harden.toml"))?,
        header: PathBuf::from(variable("SIGNOFF_HEADER")?),
        netlist: PathBuf::from(variable("SIGNOFF_NETLIST")?),
        folder: PathBuf::from(variable("SIGNOFF_DIR")?).join(format!("{kind}_runs")),
        vdd: variable("SIGNOFF_VDD")?.parse().map_err(|_| "SIGNOFF_VDD is not a number".to_string())?,
        corner: variable("SIGNOFF_CORNER")?,
        template: std::fs::read_to_string(&template_path).map_err(|e| format!("{}: {e}", template_path.display()))?,
        spiceinit: spice::spiceinit(&pdk_root)?,
        pdk_root,
    };
    let (figures, runs) = harden::run(&bench, kind, arguments, workers)?;
    for (name, value) in figures {
        println!("{name} = {value}");
    }
    println!("runs = {runs}");
    println!("seconds = {:.1}", start.elapsed().as_secs_f64());
    Ok(())
}

/// The command line with the options that follow the command taken out
#[derive(Debug, PartialEq)]
struct Line {
    words: Vec<String>,
    from: Option<String>,
    jobs: Option<String>,
}

fn parse(args: &[String]) -> Result<Line, String> {
    let mut line = Line { words: args.to_vec(), from: None, jobs: None };
    while let Some(option) = line.words.get(1).cloned() {
        let slot = match option.as_str() {
            "--from" => &mut line.from,
            "--jobs" => &mut line.jobs,
            _ => break,
        };
        if slot.is_some() {
            return Err(format!("{option} is given twice"));
        }
        let value = line.words.get(2).ok_or_else(|| format!("{option} needs a value; {USAGE}"))?;
        *slot = Some(value.clone());
        line.words.drain(1..3);
    }
    if let Some(word) = line.words.iter().skip(1).find(|w| w.starts_with("--")) {
        return Err(format!("{word}: options go right after the command; {USAGE}"));
    }
    let ngspice = matches!(line.words.first().map(String::as_str), Some("views" | "bench"));
    if line.jobs.is_some() && !ngspice {
        return Err("--jobs is for ectal views and ectal bench, the commands that run ngspice".to_string());
    }
    Ok(line)
}

fn run(args: &[String]) -> Result<(), String> {
    let Line { words: args, from, jobs } = parse(args)?;
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    let mut project = Project::open(&root)?;
    if let Some(dir) = from {
        project.cells = root.join(dir);
    }
    match args.first().map(String::as_str) {
        Some("template") => {
            let t = &project.template;
            write(&root.join("build/lef/ectal_site.lef"), &writers::site_lef_text(t))?;
            println!(
                "template {}: height {} um, n-channel region {}..{} um, p-channel region {}..{} um, rules clean",
                t.site,
                template::um(t.height),
                template::um(t.n_region.0),
                template::um(t.n_region.1),
                template::um(t.p_region.0),
                template::um(t.p_region.1)
            );
            Ok(())
        }
        Some("views") if args.len() > 1 => project.views(&args[1..], spice::workers(jobs.as_deref())?),
        Some("bench") if args.len() > 2 => bench(&root, &args[1], &args[2], &args[3..], spice::workers(jobs.as_deref())?),
        Some(command @ ("build" | "place")) => {
            let names = if args.len() > 1 { args[1..].to_vec() } else if command == "build" { project.cells()? } else { Vec::new() };
            if names.is_empty() {
                return Err(USAGE.to_string());
            }
            let mut failed = Vec::new();
            for name in &names {
                let start = std::time::Instant::now();
                let done = if command == "build" { project.build(name) } else { project.place(name) };
                if let Err(e) = done {
                    eprintln!("{name}: FAILED after {:.0} s of wall time: {e}", start.elapsed().as_secs_f64());
                    failed.push(name.clone());
                }
            }
            if failed.is_empty() {
                Ok(())
            } else {
                Err(format!("failed: {}", failed.join(" ")))
            }
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ectal: {e}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(line: &str) -> Vec<String> {
        line.split(' ').map(str::to_string).collect()
    }

    #[test]
    fn options_follow_the_command_in_either_order() {
        let line = parse(&words("bench --jobs 2 seu ectal_dice_1")).unwrap();
        assert_eq!(line, Line { words: words("bench seu ectal_dice_1"), from: None, jobs: Some("2".to_string()) });
        let line = parse(&words("views --from cells --jobs 1 ectal_inv_1")).unwrap();
        assert_eq!((line.from.as_deref(), line.jobs.as_deref()), (Some("cells"), Some("1")));
        assert_eq!(line.words, words("views ectal_inv_1"));
        let line = parse(&words("build --from cells")).unwrap();
        assert_eq!((line.words, line.from.as_deref(), line.jobs), (words("build"), Some("cells"), None));
    }

    #[test]
    fn a_misplaced_or_missing_option_fails_named() {
        assert!(parse(&words("views --jobs")).unwrap_err().starts_with("--jobs needs a value"));
        assert!(parse(&words("views ectal_inv_1 --jobs 2")).unwrap_err().starts_with("--jobs: options go right after the command"));
        assert!(parse(&words("views --jobs=2 ectal_inv_1")).unwrap_err().starts_with("--jobs=2: options go"));
        assert_eq!(parse(&words("views --jobs 1 --jobs 2 ectal_inv_1")).unwrap_err(), "--jobs is given twice");
        assert!(parse(&words("build --jobs 2 ectal_inv_1")).unwrap_err().contains("ngspice"));
    }

    #[test]
    fn the_option_value_reaches_the_pool_size() {
        let line = parse(&words("views --jobs 0 ectal_inv_1")).unwrap();
        assert_eq!(spice::workers(line.jobs.as_deref()).unwrap_err(), "--jobs 0: the pool needs at least one worker");
        let line = parse(&words("bench --jobs two seu ectal_dice_1")).unwrap();
        assert_eq!(spice::workers(line.jobs.as_deref()).unwrap_err(), "--jobs \"two\" is not a worker count");
        let line = parse(&words("bench --jobs 3 seu ectal_dice_1")).unwrap();
        assert_eq!(spice::workers(line.jobs.as_deref()), Ok(3));
    }
}
