//! Rule values and row geometry that the model and the layout share, in nanometres.

use crate::graph::Multigraph;
use crate::rules::Rules;
use crate::template::Template;
use anyhow::{bail, Result};

#[derive(Clone, Debug)]
pub struct Tech {
    pub grid: i64,
    pub gate_length: i64,
    pub poly_width: i64,
    pub poly_space: i64,
    pub poly_endcap: i64,
    pub poly_activ_space: i64,
    pub cont: i64,
    pub cont_space: i64,
    pub cont_activ_enclosure: i64,
    pub cont_poly_enclosure: i64,
    pub gate_cont_activ_space: i64,
    pub cont_gate_space: i64,
    pub activ_space: i64,
    /// pSD.c and NW.c: enclosure of P+ Activ at a row's end, beside the template's overhang
    pub psd_activ_enclosure: i64,
    pub nwell_activ_enclosure: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m1_endcap: i64,
    pub m1_wide_space: i64,
    pub m1_min_area: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    pub m2_min_area: i64,
    pub via1_space: i64,
    pub via1_m1_xx: (i64, i64),
    pub via1_m1_yx: (i64, i64),
    pub via1_cut: i64,
    pub via1_m2: (i64, i64),
    pub template: Template,
    /// Activ of the device rows, bottom and top
    pub nmos_row: (i64, i64),
    pub pmos_row: (i64, i64),
    /// centres of the Metal1 routing rows, bottom up
    pub rows: Vec<i64>,
    /// rows where a gate contact and band poly may lie
    pub band: Vec<usize>,
}

fn snap_down(v: i64, grid: i64) -> i64 {
    v.div_euclid(grid) * grid
}

fn snap_up(v: i64, grid: i64) -> i64 {
    -snap_down(-v, grid)
}

impl Tech {
    pub fn new(rules: &Rules, template: &Template, pull_up: &Multigraph, pull_down: &Multigraph) -> Result<Tech> {
        let grid = rules.grid;
        let lengths: std::collections::BTreeSet<i64> =
            pull_up.edges.iter().chain(pull_down.edges.iter()).map(|e| e.l).collect();
        if lengths.len() > 1 {
            bail!("devices of more than one gate length ({lengths:?} nm) are not supported");
        }
        let gate_length = match lengths.into_iter().next() {
            Some(l) => l,
            None => rules.nm("Gat_a")?,
        };
        let lef = &rules.lef;
        let via1_m1_xx = (lef.via1_m1.2 - lef.via1_m1.0, lef.via1_m1.3 - lef.via1_m1.1);
        let mut tech = Tech {
            grid,
            gate_length,
            poly_width: rules.nm("Gat_a")?,
            poly_space: rules.nm("Gat_b")?,
            poly_endcap: rules.nm("Gat_c")?,
            poly_activ_space: rules.nm("Gat_d")?,
            cont: rules.nm("Cnt_a")?,
            cont_space: rules.nm("Cnt_b")?,
            cont_activ_enclosure: rules.nm("Cnt_c")?,
            cont_poly_enclosure: rules.nm("Cnt_d")?,
            gate_cont_activ_space: rules.nm("Cnt_e")?,
            cont_gate_space: rules.nm("Cnt_f")?,
            activ_space: rules.nm("Act_b")?,
            psd_activ_enclosure: rules.nm("pSD_c")?,
            nwell_activ_enclosure: rules.nm("NW_c")?,
            m1_width: rules.nm("M1_a")?,
            m1_space: rules.nm("M1_b")?,
            m1_endcap: rules.nm("M1_c1")?,
            m1_wide_space: rules.nm("M1_e")?,
            m1_min_area: lef.m1_min_area_nm2,
            m2_width: rules.nm("Mn_a")?,
            m2_space: rules.nm("Mn_b")?,
            m2_min_area: lef.m2_min_area_nm2,
            via1_space: rules.nm("V1_b")?,
            via1_m1_xx,
            via1_m1_yx: (via1_m1_xx.1, via1_m1_xx.0),
            via1_cut: lef.via1_cut.2 - lef.via1_cut.0,
            via1_m2: (lef.via1_m2.2 - lef.via1_m2.0, lef.via1_m2.3 - lef.via1_m2.1),
            template: template.clone(),
            nmos_row: (0, 0),
            pmos_row: (0, 0),
            rows: vec![],
            band: vec![],
        };

        // device rows: as far apart as the wells and implants allow
        let t = template;
        let tap_half = t.tap_height / 2;
        let n_low = (t.psd_tap.y1 + rules.nm("pSD_j")?).max(tap_half + tech.activ_space);
        let n_high = (t.nwell.y0 - rules.nm("NW_d")?).min(t.psd_pmos.y0 - rules.nm("pSD_j")?);
        let p_low = (t.nwell.y0 + rules.nm("NW_c")?).max(t.psd_pmos.y0 + rules.nm("pSD_i")?);
        let p_high = (t.psd_pmos.y1 - rules.nm("pSD_i")?).min(t.height - tap_half - tech.activ_space);
        let wn = pull_down.edges.iter().map(|e| e.w).max().unwrap_or(0);
        let wp = pull_up.edges.iter().map(|e| e.w).max().unwrap_or(0);
        if wn > n_high - n_low || wp > p_high - p_low {
            bail!("finger widths {wn} nm (NMOS) and {wp} nm (PMOS) exceed the row heights {} and {} nm; lower the largest finger width",
                n_high - n_low, p_high - p_low);
        }
        let n_low = snap_up(n_low, grid);
        let p_high = snap_down(p_high, grid);
        tech.nmos_row = (n_low, n_low + wn);
        tech.pmos_row = (p_high - wp, p_high);

        // routing rows from the rails' inner edges
        let half_rail = t.rail_width / 2;
        let pitch = tech.m1_width + tech.m1_space;
        let first = half_rail + tech.m1_wide_space + tech.m1_width / 2;
        let last = t.height - half_rail - tech.m1_wide_space - tech.m1_width / 2;
        let mut y = first;
        while y <= last {
            tech.rows.push(y);
            y += pitch;
        }

        // band rows: a gate contact keeps Cnt.e from both device rows
        let lo = tech.nmos_row.1 + tech.gate_cont_activ_space + tech.cont / 2;
        let hi = tech.pmos_row.0 - tech.gate_cont_activ_space - tech.cont / 2;
        tech.band = tech.rows.iter().enumerate().filter(|(_, &y)| y >= lo && y <= hi).map(|(i, _)| i).collect();
        if tech.band.is_empty() {
            bail!("no routing row fits between the device rows ({} to {} nm)", tech.nmos_row.1, tech.pmos_row.0);
        }
        Ok(tech)
    }

    pub fn to_grid(&self, nm: i64) -> i64 {
        assert!(nm % self.grid == 0, "{nm} nm is off the grid");
        nm / self.grid
    }

    /// half of a gate-contact pad on Metal1, across the poly line
    pub fn m1_pad_half(&self) -> i64 {
        self.cont / 2 + self.m1_endcap
    }

    pub fn poly_pad_half(&self) -> i64 {
        self.cont / 2 + self.cont_poly_enclosure
    }

    /// poly centre to poly centre over a shared node without contacts
    pub fn pitch_uncontacted(&self) -> i64 {
        self.gate_length + self.poly_space
    }

    /// poly centre to the centre of a contact column beside it
    pub fn half_contacted(&self) -> i64 {
        self.gate_length / 2 + self.cont_gate_space + self.cont / 2
    }

    /// the same, where a gate pad beside a strap that crosses the band keeps the Metal1 space
    pub fn half_crossing(&self) -> i64 {
        self.half_contacted().max(self.m1_pad_half() + self.m1_space + self.m1_width / 2)
    }

    /// contact column centre to the end of its Activ
    pub fn contact_to_activ_end(&self) -> i64 {
        self.cont / 2 + self.cont_activ_enclosure
    }

    /// contact column centre to the cell edge at a row's end
    pub fn end_margin(&self) -> i64 {
        // Activ ends half an Activ space from the edge, and far enough in that the pSD and
        // NWell of the template, which reach past the edge by their overhangs, enclose it
        let t = &self.template;
        let inset = (self.activ_space / 2)
            .max(self.psd_activ_enclosure - t.psd_pmos.overhang)
            .max(self.nwell_activ_enclosure - t.nwell.overhang);
        let activ = self.contact_to_activ_end() + inset;
        let metal = self.via1_m1_yx.0 / 2 + self.m1_space / 2;
        let poly = self.poly_pad_half() + self.poly_space / 2;
        snap_up(activ.max(metal).max(poly), self.grid)
    }

    /// poly centre to the poly centre of the next column where a row has a break
    pub fn pitch_break(&self) -> i64 {
        2 * (self.half_contacted() + self.contact_to_activ_end()) + self.activ_space
    }

    /// the same, where the row is empty on one side
    pub fn pitch_half_break(&self) -> i64 {
        self.half_contacted() + self.contact_to_activ_end() + self.poly_activ_space + self.gate_length / 2
    }
}
