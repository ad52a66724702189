use crate::config::{Cell, Config, Corner};
use crate::deck;
use crate::results::{self, CellResult};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;

pub struct Outcome {
    pub cell: String,
    pub corner: String,
    pub result: Result<CellResult, String>,
    pub seconds: f64,
}

pub fn run(config: &Config, cell: &Cell, corner: &Corner, folder: &Path) -> Result<CellResult, String> {
    // deck and options
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let netlist = cell.netlist.canonicalize().map_err(|error| format!("{}: {error}", cell.netlist.display()))?;
    let deck = deck::session(config, cell, corner, &netlist.display().to_string())?;
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))
    };
    write("session.sp", &deck)?;
    // hsa as in the kit's own spinit
    write(".spiceinit", "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n")?;

    // one thread a session
    let output = Command::new("ngspice")
        .args(["-b", "session.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    write("session.log", &log)?;

    // read the log
    let place = folder.join("session.log").display().to_string();
    if !output.status.success() {
        return Err(format!("ngspice exited with {}, log in {place}", output.status));
    }
    let session = results::parse(&log, config, cell).map_err(|error| format!("{error}, log in {place}"))?;
    results::evaluate(&session, config, cell, corner)
}

pub fn line(outcome: &Outcome) -> String {
    let verdict = if outcome.result.is_ok() { "" } else { " failed" };
    format!("{} {} {:.1} s{verdict}", outcome.cell, outcome.corner, outcome.seconds)
}

/// `ended` is called on the worker's thread as each session ends, in the order in which they end.
pub fn run_all(config: &Config, build: &Path, workers: usize, ended: impl Fn(&Outcome) + Sync) -> Vec<Outcome> {
    let mut jobs: Vec<(usize, usize)> = Vec::new();
    for corner in 0..config.corners.len() {
        for cell in 0..config.cells.len() {
            jobs.push((cell, corner));
        }
    }
    jobs.reverse();
    let queue = Mutex::new(jobs);
    let outcomes = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let Some((cell_index, corner_index)) = queue.lock().expect("queue").pop() else { break };
                let cell = &config.cells[cell_index];
                let corner = &config.corners[corner_index];
                let folder: PathBuf = build.join(&cell.name).join(&corner.name);
                let start = Instant::now();
                let result = run(config, cell, corner, &folder);
                let outcome =
                    Outcome { cell: cell.name.clone(), corner: corner.name.clone(), result, seconds: start.elapsed().as_secs_f64() };
                ended(&outcome);
                outcomes.lock().expect("outcomes").push(outcome);
            });
        }
    });

    // summary order, corner by corner
    let mut outcomes = outcomes.into_inner().expect("outcomes");
    let position = |outcome: &Outcome| {
        (
            config.corners.iter().position(|corner| corner.name == outcome.corner),
            config.cells.iter().position(|cell| cell.name == outcome.cell),
        )
    };
    outcomes.sort_by_key(position);
    outcomes
}
