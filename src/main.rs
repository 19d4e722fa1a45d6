mod cell;
mod devices;
mod dims;
mod geom;
mod netlist;
mod place;
mod route;
mod rules;
mod solver;
mod template;
mod writers;

use netlist::{CellFile, Netlist};
use place::Nearest;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: ectal build [CELL ...] | ectal template";

struct Project {
    root: PathBuf,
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
        Ok(Project { root: root.to_path_buf(), rules, template, dims })
    }

    fn cells(&self) -> Result<Vec<String>, String> {
        let dir = self.root.join("cells");
        let mut names: Vec<String> = std::fs::read_dir(&dir)
            .map_err(|e| format!("{}: {e}", dir.display()))?
            .filter_map(|e| e.ok())
            .filter_map(|e| e.file_name().to_str().and_then(|n| n.strip_suffix(".cdl")).map(str::to_string))
            .collect();
        names.sort();
        Ok(names)
    }

    fn build(&self, name: &str) -> Result<(), String> {
        let netlist = Netlist::load(&self.root.join(format!("cells/{name}.cdl")))?;
        if netlist.name != name {
            return Err(format!("cells/{name}.cdl holds subcircuit {}", netlist.name));
        }
        let description = CellFile::load(&self.root.join(format!("cells/{name}.toml")))?;
        let solver = solver::Solver::for_project(&self.root, &self.root.join("build/solve"));
        let built = cell::build(netlist, &description, &self.template, &self.dims, &solver)?;
        writers::write_gds(&built, &self.rules, &self.root.join(format!("build/gds/{name}.gds")))?;
        let lef = writers::lef_text(&built, &self.template)?;
        write(&self.root.join(format!("build/lef/{name}.lef")), &lef)?;
        let sites = built.width / self.template.site_width;
        let plural = if sites == 1 { "" } else { "s" };
        let mut line = format!("{name}: {sites} site{plural} ({} um)", template::um(built.width));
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
        if let Some(routed) = &built.routed {
            let plural = if routed.rounds == 1 { "" } else { "s" };
            line += &format!("; routing settled after {} round{plural} of negotiation", routed.rounds);
        }
        println!("{line}");
        Ok(())
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn run(args: &[String]) -> Result<(), String> {
    let root = std::env::current_dir().map_err(|e| e.to_string())?;
    let project = Project::open(&root)?;
    match args.first().map(String::as_str) {
        Some("template") => {
            let t = &project.template;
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
        Some("build") => {
            write(&root.join("build/lef/ectal_site.lef"), &writers::site_lef_text(&project.template))?;
            let names = if args.len() > 1 { args[1..].to_vec() } else { project.cells()? };
            let mut failed = Vec::new();
            for name in &names {
                if let Err(e) = project.build(name) {
                    eprintln!("{name}: FAILED: {e}");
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
