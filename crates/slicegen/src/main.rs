use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use slicegen::cell::CellLayout;
use slicegen::output;
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "slicegen", about = "Draws CML cells on the slice template and writes GDS and LEF")]
struct Options {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Build one cell from cells/NAME/NAME.spice and cells/NAME/recipe.toml
    Cell {
        name: String,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        #[arg(long, default_value = "build/devices")]
        devices: PathBuf,
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        /// Folder for NAME.lef (default: the cell's own folder)
        #[arg(long)]
        lef: Option<PathBuf>,
    },
    /// Write the LEF of the site
    Site {
        #[arg(long, default_value = "cells/cml_site.lef")]
        out: PathBuf,
    },
}

fn main() {
    if let Err(error) = run() {
        eprintln!("slicegen: {error:#}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    match Options::parse().command {
        Command::Cell { name, cells, devices, gds, lef } => {
            let layout = CellLayout::build(&name, &cells, &devices)?;
            output::write_gds(&layout, &gds.join(format!("{name}.gds")))?;
            let lef_path = lef.unwrap_or_else(|| cells.join(&name)).join(format!("{name}.lef"));
            std::fs::write(&lef_path, output::cell_lef(&layout)?)
                .with_context(|| format!("cell {name}: cannot write {}", lef_path.display()))?;
            println!("slicegen: {name} {:.2} x {:.2} um, {} devices", layout.width as f64 / 1000.0, 30.24, layout.devices.len());
        }
        Command::Site { out } => {
            std::fs::write(&out, output::site_lef()?).with_context(|| format!("cannot write {}", out.display()))?;
        }
    }
    Ok(())
}
