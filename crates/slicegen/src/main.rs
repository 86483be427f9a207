use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use slicegen::cell::CellLayout;
use slicegen::schematic::Schematic;
use slicegen::{output, report};
use std::path::{Path, PathBuf};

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
        #[arg(long, default_value = "build/lef")]
        lef: PathBuf,
    },
    /// Write the LEF of the site
    Site {
        #[arg(long, default_value = "build/site/cml_site.lef")]
        out: PathBuf,
    },
    /// Print a cell's ports and devices, with each device's variant and PCell parameters, as JSON
    Schematic {
        name: String,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        /// Read this file instead of CELLS/NAME/NAME.spice
        #[arg(long)]
        file: Option<PathBuf>,
    },
    /// Print the template's numbers as JSON, with the frame of a cell and the shapes drawn for a device
    Geometry {
        /// Add the rails, twins and tap strip of an empty cell this many sites wide
        #[arg(long)]
        sites: Option<usize>,
        /// Add the shapes slicegen draws in the top cell for one device of this variant at the origin
        #[arg(long)]
        variant: Option<String>,
        #[arg(long, default_value = "build/devices")]
        devices: PathBuf,
    },
    /// Print a cell's LEF pin and obstruction shapes as drawn, before they are merged, as JSON
    Abstract {
        name: String,
        #[arg(long, default_value = "cells")]
        cells: PathBuf,
        #[arg(long, default_value = "build/devices")]
        devices: PathBuf,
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
            let gds_path = gds.join(format!("{name}.gds"));
            let lef_path = lef.join(format!("{name}.lef"));
            let layout = build_cell(&name, &cells, &devices, &gds_path, &lef_path);
            if layout.is_err() {
                // a failed build leaves no view of the cell behind, old or new
                let _ = std::fs::remove_file(&gds_path);
                let _ = std::fs::remove_file(&lef_path);
            }
            let layout = layout?;
            println!("slicegen: {name} {:.2} x {:.2} um, {} devices", layout.width as f64 / 1000.0, slicegen::template::HEIGHT as f64 / 1000.0, layout.devices.len());
        }
        Command::Site { out } => {
            let text = output::site_lef()?;
            if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
                std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
            }
            std::fs::write(&out, text).with_context(|| format!("cannot write {}", out.display()))?;
        }
        Command::Schematic { name, cells, file } => {
            let path = file.unwrap_or_else(|| cells.join(&name).join(format!("{name}.spice")));
            let schematic = Schematic::read(&path, &name)?;
            println!("{}", serde_json::to_string_pretty(&schematic.to_json()?)?);
        }
        Command::Geometry { sites, variant, devices } => {
            println!("{}", serde_json::to_string_pretty(&report::geometry(sites, variant.as_deref(), &devices)?)?);
        }
        Command::Abstract { name, cells, devices } => {
            let layout = CellLayout::build(&name, &cells, &devices)?;
            println!("{}", serde_json::to_string_pretty(&report::abstract_shapes(&layout)?)?);
        }
    }
    Ok(())
}

/// Writes the GDS and LEF under temporary names and renames them only once both are complete
fn build_cell(name: &str, cells: &Path, devices: &Path, gds_path: &Path, lef_path: &Path) -> Result<CellLayout> {
    let layout = CellLayout::build(name, cells, devices)?;
    let lef_text = output::cell_lef(&layout)?;
    let partial = |path: &Path| path.with_extension(format!("{}.partial", path.extension().and_then(|e| e.to_str()).unwrap_or("")));
    let (gds_partial, lef_partial) = (partial(gds_path), partial(lef_path));
    let written = (|| -> Result<()> {
        for path in [gds_path, lef_path] {
            if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
                std::fs::create_dir_all(folder).with_context(|| format!("cell {name}: cannot make {}", folder.display()))?;
            }
        }
        output::write_gds(&layout, &gds_partial)?;
        std::fs::write(&lef_partial, &lef_text).with_context(|| format!("cell {name}: cannot write {}", lef_partial.display()))?;
        std::fs::rename(&gds_partial, gds_path).with_context(|| format!("cell {name}: cannot write {}", gds_path.display()))?;
        std::fs::rename(&lef_partial, lef_path).with_context(|| format!("cell {name}: cannot write {}", lef_path.display()))?;
        Ok(())
    })();
    if written.is_err() {
        let _ = std::fs::remove_file(&gds_partial);
        let _ = std::fs::remove_file(&lef_partial);
    }
    written.map(|_| layout)
}
