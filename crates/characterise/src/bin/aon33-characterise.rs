use characterise::{liberty, session, verilog, Config};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const GENERATOR: &str = "aon33-characterise (crates/characterise)";

fn main() -> ExitCode {
    let mut arguments = std::env::args().skip(1);
    let config = PathBuf::from(arguments.next().unwrap_or_else(|| "tech/characterise.toml".into()));
    let build = PathBuf::from(arguments.next().unwrap_or_else(|| "build".into()));
    match run(&config, &build) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("aon33-characterise: {message}");
            ExitCode::FAILURE
        }
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

fn run(config_path: &Path, build: &Path) -> Result<(), String> {
    let config = Config::load(config_path, Path::new("."))?;
    let workers = std::thread::available_parallelism().map(usize::from).unwrap_or(1);
    let start = std::time::Instant::now();

    // sessions, a line as each ends
    let head = format!("{} sessions on {workers} workers", config.cells.len() * config.corners.len());
    println!("{head}");
    let outcomes = session::run_all(&config, &build.join("characterise"), workers, |outcome| println!("{}", session::line(outcome)));
    let wall = format!("wall {:.1} s", start.elapsed().as_secs_f64());
    println!("{wall}");

    // summary in corner order
    let mut summary = format!("{head}\n");
    let mut results = Vec::new();
    let mut failures = Vec::new();
    for outcome in outcomes {
        summary.push_str(&format!("{}\n", session::line(&outcome)));
        match outcome.result {
            Ok(result) => results.push(result),
            Err(message) => failures.push(format!("{} at {}: {message}", outcome.cell, outcome.corner)),
        }
    }
    summary.push_str(&format!("{wall}\n"));
    write(&build.join("characterise").join("summary.txt"), &summary)?;
    if !failures.is_empty() {
        return Err(failures.join("\n"));
    }

    // views
    for corner in &config.corners {
        let text = liberty::library(&config, corner, &results, GENERATOR)?;
        write(&build.join("lib").join(format!("{}__{}.lib", config.library, corner.name)), &text)?;
    }
    let typical = config.corners.iter().find(|corner| corner.process == "tt").ok_or("no corner of process tt for the Verilog delays")?;
    for cell in &config.cells {
        let result = results
            .iter()
            .find(|result| result.cell == cell.name && result.corner == typical.name)
            .ok_or_else(|| format!("no result for {} at {}", cell.name, typical.name))?;
        let text = verilog::model(&config, &cell.name, typical, result, GENERATOR)?;
        write(&build.join("verilog").join(format!("{}.v", cell.name)), &text)?;
    }
    Ok(())
}
