//! The row template measured from the kit's cells (`tech/template.toml`), in nanometres.

use anyhow::{Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
struct Raw {
    kit: String,
    site: RawSite,
    rails: RawRails,
    tap: RawTap,
    nwell: RawBand,
    psd_pmos: RawBand,
    psd_tap: RawBand,
    boundary: RawLayer,
    default_rows: RawRows,
}

#[derive(Debug, Deserialize)]
struct RawSite {
    name: String,
    width: f64,
    height: f64,
}

#[derive(Debug, Deserialize)]
struct RawRails {
    layer: String,
    width: f64,
}

#[derive(Debug, Deserialize)]
struct RawTap {
    layer: String,
    height: f64,
    contact_pitch: f64,
    contact_offset: f64,
}

#[derive(Debug, Deserialize)]
struct RawBand {
    layer: String,
    y0: f64,
    y1: f64,
    overhang: f64,
}

#[derive(Debug, Deserialize)]
struct RawLayer {
    layer: String,
}

#[derive(Debug, Deserialize)]
struct RawRows {
    nmos: [f64; 2],
    pmos: [f64; 2],
}

#[derive(Clone, Debug)]
pub struct Band {
    pub layer: String,
    pub y0: i64,
    pub y1: i64,
    pub overhang: i64,
}

#[derive(Clone, Debug)]
pub struct Template {
    pub kit: String,
    pub site_name: String,
    pub site_width: i64,
    pub height: i64,
    pub rail_layer: String,
    pub rail_width: i64,
    pub tap_layer: String,
    pub tap_height: i64,
    pub tap_pitch: i64,
    pub tap_offset: i64,
    pub nwell: Band,
    pub psd_pmos: Band,
    pub psd_tap: Band,
    pub boundary_layer: String,
    pub default_nmos: (i64, i64),
    pub default_pmos: (i64, i64),
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn band(raw: &RawBand) -> Band {
    Band { layer: raw.layer.clone(), y0: nm(raw.y0), y1: nm(raw.y1), overhang: nm(raw.overhang) }
}

impl Template {
    pub fn read(path: &Path) -> Result<Template> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the row template", path.display()))?;
        let raw: Raw = toml::from_str(&text).with_context(|| format!("{}: not a row template", path.display()))?;
        Ok(Template {
            kit: raw.kit,
            site_name: raw.site.name,
            site_width: nm(raw.site.width),
            height: nm(raw.site.height),
            rail_layer: raw.rails.layer,
            rail_width: nm(raw.rails.width),
            tap_layer: raw.tap.layer,
            tap_height: nm(raw.tap.height),
            tap_pitch: nm(raw.tap.contact_pitch),
            tap_offset: nm(raw.tap.contact_offset),
            nwell: band(&raw.nwell),
            psd_pmos: band(&raw.psd_pmos),
            psd_tap: band(&raw.psd_tap),
            boundary_layer: raw.boundary.layer,
            default_nmos: (nm(raw.default_rows.nmos[0]), nm(raw.default_rows.nmos[1])),
            default_pmos: (nm(raw.default_rows.pmos[0]), nm(raw.default_rows.pmos[1])),
        })
    }
}
