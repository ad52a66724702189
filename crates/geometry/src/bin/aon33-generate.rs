use geometry::{gds, generators, lef, Technology};
use std::path::PathBuf;
use std::process::ExitCode;

fn main() -> ExitCode {
    let mut arguments = std::env::args().skip(1);
    let technology_directory = PathBuf::from(arguments.next().unwrap_or_else(|| "tech".into()));
    let build = PathBuf::from(arguments.next().unwrap_or_else(|| "build".into()));
    match run(&technology_directory, &build) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("aon33-generate: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(technology_directory: &std::path::Path, build: &std::path::Path) -> Result<(), String> {
    let technology = Technology::load(technology_directory)?;
    let cells = generators::library(&technology)?;
    for folder in ["gds", "lef"] {
        std::fs::create_dir_all(build.join(folder)).map_err(|error| format!("{}: {error}", build.join(folder).display()))?;
    }
    for cell in &cells {
        gds::write(&build.join("gds").join(format!("{}.gds", cell.name)), std::slice::from_ref(cell))?;
        let library = lef::library(std::slice::from_ref(cell), &technology.template);
        lef::write(&build.join("lef").join(format!("{}.lef", cell.name)), &library)?;
    }
    let site = build.join("lef").join("aon33_site.lef");
    std::fs::write(&site, lef::site(&technology.template)).map_err(|error| format!("{}: {error}", site.display()))?;
    Ok(())
}
