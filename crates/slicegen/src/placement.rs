//! Devices on the slice grid, and the spacing rules between them

use crate::cell::{CellLayout, PlacedDevice};
use crate::devices::DeviceCell;
use crate::geom::{too_close, Placement, Rect};
use crate::kinds::{self, DeviceKind, Footprint};
use crate::layers;
use crate::recipe::{DevicePlacement, Recipe, Row};
use crate::schematic::Schematic;
use crate::template as t;
use anyhow::{bail, Context, Result};
use std::path::Path;


/// Where a placed device breaks the cell's margins, if it does
enum Outside {
    Side,
    TopOrBottom,
}

fn outside(kind: &dyn DeviceKind, device: &DeviceCell, placement: &Placement, row: &Row, width: i64) -> Option<Outside> {
    let outline = placement.rect(&device.outline);
    let near_side = kind
        .side_extents(device, placement, row)
        .iter()
        .any(|(rect, margin)| rect.x0 < *margin || rect.x1 > width - margin);
    if near_side {
        Some(Outside::Side)
    } else if outline.y0 < 0 || outline.y1 > t::HEIGHT {
        Some(Outside::TopOrBottom)
    } else {
        None
    }
}

/// Article before a model name as it is read out (an npn13G2, an rppd, a cap_cmim)
fn article(model: &str) -> &'static str {
    if model.starts_with(['a', 'e', 'i', 'o', 'u', 'n', 'r']) {
        "an"
    } else {
        "a"
    }
}

/// Columns from which a device of this kind keeps the edge margin in a cell of `columns`
fn legal_columns(kind: &dyn DeviceKind, device: &DeviceCell, spot: &DevicePlacement, columns: usize) -> Option<(usize, usize)> {
    let width = columns as i64 * t::SITE_WIDTH;
    let legal: Vec<usize> = (0..columns)
        .filter(|&column| {
            let trial = DevicePlacement { column, ..spot.clone() };
            kind.place(device, &trial)
                .is_ok_and(|placement| !matches!(outside(kind, device, &placement, &spot.row, width), Some(Outside::Side)))
        })
        .collect();
    Some((*legal.first()?, *legal.last()?))
}

pub fn place_devices(layout: &mut CellLayout, schematic: &Schematic, recipe: &Recipe, devices_dir: &Path) -> Result<()> {
    for instance in &schematic.instances {
        let variant = schematic.variant(instance)?;
        if !layout.device_cells.contains_key(&variant) {
            let path = devices_dir.join(format!("{variant}.gds"));
            let device =
                DeviceCell::read(&path, &variant, &instance.model).with_context(|| format!("device {}", instance.name))?;
            layout.device_cells.insert(variant.clone(), device);
        }
        let device = &layout.device_cells[&variant];
        let kind = kinds::kind(&instance.model).context("unknown device kind")?;
        let spot = &recipe.device[&instance.name];
        let placement = kind.place(device, spot).with_context(|| format!("device {}", instance.name))?;

        match outside(kind, device, &placement, &spot.row, layout.width) {
            None => {}
            Some(Outside::Side) => {
                let range = match legal_columns(kind, device, spot, recipe.sites) {
                    Some((first, last)) => format!("{} {} there may take column {first} to {last}", article(kind.model()), kind.model()),
                    None => format!("no column leaves {} {} there inside the margins", article(kind.model()), kind.model()),
                };
                let margin = kind.side_extents(device, &placement, &spot.row).iter().map(|(_, margin)| *margin).max().unwrap_or(t::EDGE_MARGIN);
                bail!(
                    "device {}: column = {} puts it within {:.2} um of the cell's side; with sites = {} {range}",
                    instance.name,
                    spot.column,
                    margin as f64 / 1000.0,
                    recipe.sites
                );
            }
            Some(Outside::TopOrBottom) => bail!(
                "device {}: row = {} puts it past the top or bottom edge of the cell ({:.2} um high)",
                instance.name,
                spot.row,
                t::HEIGHT as f64 / 1000.0
            ),
        }
        layout.devices.push(PlacedDevice { instance: instance.clone(), variant, placement, column: spot.column, row: spot.row.clone() });
    }
    Ok(())
}

fn footprint(layout: &CellLayout, placed: &PlacedDevice) -> Footprint {
    let device = &layout.device_cells[&placed.variant];
    let kind = placed.kind();
    Footprint {
        name: placed.instance.name.clone(),
        model: placed.instance.model.clone(),
        column: placed.column,
        placement: placed.placement,
        outline: placed.placement.rect(&device.outline),
        body: placed.placement.rect(&kind.body(device)),
        upper: kind.upper_metal(device, &placed.placement, &placed.row),
        over_devices: kind.over_devices(),
    }
}

/// Every pair of devices against the rules of both kinds
pub fn check_spacing(layout: &CellLayout) -> Result<()> {
    let footprints: Vec<(Footprint, &dyn DeviceKind)> =
        layout.devices.iter().map(|placed| (footprint(layout, placed), placed.kind())).collect();
    for (index, (first, first_kind)) in footprints.iter().enumerate() {
        for (second, second_kind) in &footprints[index + 1..] {
            // a kind over the devices meets the others in no layer they draw
            if first.over_devices != second.over_devices {
                continue;
            }
            if let Some(rule) = first_kind.clash(first, second).or_else(|| second_kind.clash(second, first)) {
                bail!("{rule}");
            }
        }
    }
    check_implant_space(layout)?;
    check_tap_strip(layout)
}

/// A broken strip meets the flipped row's strip with pSD corners closer than pSD.b wherever the two
/// rows happen to line up, so nothing may break it
fn check_tap_strip(layout: &CellLayout) -> Result<()> {
    for placed in &layout.devices {
        let outline = placed.placement.rect(&layout.device_cells[&placed.variant].outline);
        if placed.kind().breaks_tap_strip(&outline) {
            bail!(
                "device {} (column {}) comes too close to the tap strip under VEE and would break it; stand it on \
                 VEE (row = \"bottom\") or place it higher",
                placed.instance.name,
                placed.column
            );
        }
    }
    Ok(())
}

/// pSD of two devices either overlaps or keeps the pSD space (pSD.b), because a narrower gap is a
/// notch that the kit's deck refuses and that no kind's own rule sees across kinds
fn check_implant_space(layout: &CellLayout) -> Result<()> {
    let implants: Vec<(&PlacedDevice, Rect)> = layout
        .devices
        .iter()
        .filter_map(|placed| layout.device_cells[&placed.variant].extent(layers::PSD).map(|rect| (placed, placed.placement.rect(&rect))))
        .collect();
    for (index, (first, first_rect)) in implants.iter().enumerate() {
        for (second, second_rect) in &implants[index + 1..] {
            if !first_rect.overlaps(second_rect) && too_close(first_rect, second_rect, t::PSD_SPACING) {
                bail!(
                    "the pSD of {} (column {}) and {} (column {}) come closer than {:.2} um (pSD.b)",
                    first.instance.name,
                    first.column,
                    second.instance.name,
                    second.column,
                    t::PSD_SPACING as f64 / 1000.0
                );
            }
        }
    }
    Ok(())
}
