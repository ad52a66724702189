#[global_allocator]
static ALLOCATOR: mimalloc::MiMalloc = mimalloc::MiMalloc;

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: perimetercheck audit DESCRIPTION [--out DIRECTORY] [--checks grid,lef,abutment,contacts,minimum_edges] [--report-only]";

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.first().map(String::as_str) != Some("audit") || arguments.len() < 2 {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let description = PathBuf::from(&arguments[1]);
    let mut out = PathBuf::from("build/qa");
    let mut checks: Vec<String> = perimetercheck::CHECKS.iter().map(|check| check.to_string()).collect();
    let mut report_only = false;
    let mut rest = arguments[2..].iter();
    while let Some(argument) = rest.next() {
        match (argument.as_str(), rest.clone().next()) {
            ("--out", Some(value)) => {
                out = PathBuf::from(value);
                rest.next();
            }
            ("--checks", Some(value)) => {
                checks = value.split(',').map(String::from).collect();
                rest.next();
            }
            ("--report-only", _) => report_only = true,
            _ => {
                eprintln!("{USAGE}");
                return ExitCode::from(2);
            }
        }
    }

    let root = std::env::current_dir().unwrap_or_default();
    let audit = match perimetercheck::audit(&description, &root, &out.join("lef"), &checks) {
        Ok(audit) => audit,
        Err(message) => {
            eprintln!("perimetercheck: {message}");
            return ExitCode::from(2);
        }
    };
    if let Err(message) = audit.write(&out) {
        eprintln!("perimetercheck: {message}");
        return ExitCode::from(2);
    }
    print!("{}", audit.summary());
    if !report_only {
        for finding in audit.findings.iter().take(20) {
            println!("{} {} {}: {}", finding.check, finding.cell, finding.layer, finding.message);
        }
    }
    if !audit.findings.is_empty() {
        println!("findings in {}", out.join(format!("{}.json", audit.library)).display());
    }
    if audit.findings.is_empty() || report_only {
        ExitCode::SUCCESS
    } else {
        ExitCode::from(1)
    }
}
