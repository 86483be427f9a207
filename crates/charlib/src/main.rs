use anyhow::{bail, Context, Result};
use charlib::characterise::{characterise, Setting};
use charlib::config::{Library, Plan};
use charlib::{liberty, verilog};
use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::time::Instant;

#[derive(Parser)]
#[command(name = "charlib", about = "Characterises the extracted CML cells in ngspice and writes Liberty and Verilog timing")]
struct Options {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise every cell of the library at one corner and write its Liberty file
    Characterise {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "signoff/cml.toml")]
        config: PathBuf,
        #[arg(long, default_value = "cells/charlib.toml")]
        plan: PathBuf,
        #[arg(long, default_value = "build/extracted")]
        extracted: PathBuf,
        #[arg(long, default_value = "build/charlib")]
        work: PathBuf,
        /// Liberty file to write
        #[arg(long)]
        out: PathBuf,
        /// ngspice sessions at a time, each on one thread
        #[arg(long, default_value_t = 2)]
        jobs: usize,
    },
    /// Write each cell's Verilog with specify delays from a Liberty file
    Verilog {
        #[arg(long)]
        lib: PathBuf,
        /// The name the Verilog gives its Liberty file
        #[arg(long)]
        name: String,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        #[arg(long, default_value = "build/verilog")]
        out: PathBuf,
    },
}

fn main() {
    if let Err(error) = run() {
        eprintln!("charlib: {error:#}");
        std::process::exit(1);
    }
}

fn write_whole(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    let partial = path.with_extension("partial");
    std::fs::write(&partial, text).with_context(|| format!("cannot write {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

fn run() -> Result<()> {
    match Options::parse().command {
        Command::Characterise { corner, config, plan, extracted, work, out, jobs } => {
            // a failed run leaves no Liberty behind for a later step to read
            let _ = std::fs::remove_file(&out);
            let root = std::env::current_dir()?;
            let library = Library::read(&root, &config)?;
            let plan = Plan::read(&plan)?;
            let corner = library.corner(&corner)?;
            let kit = PathBuf::from(std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?).join(charlib::config::KIT);
            if !kit.is_dir() {
                bail!("the kit is not at {}", kit.display());
            }
            let work = root.join(work).join(&corner.name);
            let setting = Setting { library: &library, plan: &plan, corner, extracted: root.join(extracted), kit, work, jobs };
            let start = Instant::now();
            let (cells, seconds) = characterise(&setting)?;
            let text = liberty::write(corner, &cells, &plan.slews_ps, &plan.loads_ff, &plan.constraint_slews_ps);
            liberty::read(&text).context("the Liberty just written does not read back")?;
            write_whole(&out, &text)?;
            let core: f64 = seconds.iter().map(|(_, time)| time).sum();
            println!(
                "charlib: {} cells at {} in {:.0} s, {} ngspice sessions of {:.1} core-minutes, written to {}",
                cells.len(),
                corner.name,
                start.elapsed().as_secs_f64(),
                seconds.len(),
                core / 60.0,
                out.display()
            );
            let times: String = seconds.iter().map(|(name, time)| format!("{name}\t{time:.1}\n")).collect();
            std::fs::write(setting.work.join("sessions.txt"), times)?;
        }
        Command::Verilog { lib, name, cells, out } => {
            let text = std::fs::read_to_string(&lib).with_context(|| format!("cannot read {}", lib.display()))?;
            let library = liberty::read(&text).with_context(|| format!("{}", lib.display()))?;
            let mut count = 0;
            for cell in library.children("cell") {
                let cell_name = cell.args.first().context("a cell has no name")?;
                let source_path = cells.join(cell_name).join(format!("{cell_name}.v"));
                let source = std::fs::read_to_string(&source_path).with_context(|| format!("cannot read {}", source_path.display()))?;
                let written = verilog::rewrite(&source, cell, &name).with_context(|| format!("{}", source_path.display()))?;
                write_whole(&out.join(format!("{cell_name}.v")), &written)?;
                count += 1;
            }
            if count == 0 {
                bail!("{} holds no cell", lib.display());
            }
            println!("charlib: {count} Verilog models written to {}", out.display());
        }
    }
    Ok(())
}
