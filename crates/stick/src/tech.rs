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

pub(crate) fn snap_up(v: i64, grid: i64) -> i64 {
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
        let metal = self.via1_m1_xx.0.max(self.via1_m1_yx.0) / 2 + self.m1_space / 2;
        let poly = self.poly_pad_half() + self.poly_space / 2;
        snap_up(activ.max(metal).max(poly), self.grid)
    }

    /// Least distance of a signal pin's Metal1 from the cell's side edges: a Via1 landing
    /// centred on the pin's edge keeps half the Metal1 space from the edge.
    pub fn pin_edge_clearance(&self) -> i64 {
        self.via1_m1_xx.0.max(self.via1_m1_yx.0) / 2 + self.m1_space / 2
    }

    /// Metal1 strap centre to strap centre, and contact to contact, of a split contact column
    pub fn strap_pitch(&self) -> i64 {
        (self.m1_width + self.m1_space).max(self.cont + self.cont_space)
    }

    /// The pitches that the compaction lays across one gap, from the poly line (or cell edge)
    /// on its left over each contact column to the poly line (or cell edge) on its right. The
    /// model charges their sum, so both always agree.
    pub fn gap_pitches(&self, rows: [RowGap; 2], cross_left: bool, cross_right: bool, at: GapAt) -> Vec<Pitch> {
        let hc = self.half_contacted();
        let half = |cross: bool| if cross { Pitch::fixed(self.half_crossing()) } else { Pitch::widenable(hc) };
        let has_left = rows.iter().any(|r| r.has_left());
        let has_right = rows.iter().any(|r| r.has_right());
        let broken = rows.iter().any(|r| r.broken());
        let cae = self.contact_to_activ_end();
        // a poly line beside a row that ends keeps Gat.d from the Activ end of the contact column
        let clear = if rows.iter().any(|r| r.one_sided()) { hc.max(cae + self.poly_activ_space + self.gate_length / 2) } else { hc };

        if !broken {
            if has_left {
                return vec![half(cross_left), half(cross_left)];
            }
            if at == GapAt::Inner && rows.contains(&RowGap::Uncontacted) {
                return vec![Pitch::fixed(self.pitch_uncontacted())];
            }
            return vec![];
        }
        let mut pitches = vec![];
        if has_left {
            pitches.push(half(cross_left));
        }
        if has_right {
            let p = if !has_left {
                if at == GapAt::Start { self.end_margin() } else { clear }
            } else if rows.contains(&RowGap::Split) {
                self.strap_pitch().max(2 * cae + self.activ_space)
            } else {
                self.strap_pitch()
            };
            pitches.push(Pitch::fixed(p));
            if at != GapAt::End {
                pitches.push(half(cross_right));
            }
        } else if at != GapAt::End {
            pitches.push(Pitch::fixed(clear));
        }
        if at == GapAt::End {
            pitches.push(Pitch::fixed(self.end_margin()));
        }
        pitches
    }

    /// The pitches of a gap in the right half of a mirrored cell: those of its mirror image,
    /// read from right to left, so that both halves of a mirrored order get the same columns.
    /// A shared contacted node then takes the right contact column of a broken gap, and
    /// `cross_left` and `cross_right` are the crossings of the gap's own left and right columns.
    pub fn mirrored_gap_pitches(&self, rows: [RowGap; 2], cross_left: bool, cross_right: bool) -> Vec<Pitch> {
        let mut pitches = self.gap_pitches([rows[0].mirrored(), rows[1].mirrored()], cross_right, cross_left, GapAt::Inner);
        pitches.reverse();
        pitches
    }

    /// the least sum of [`Tech::gap_pitches`] over every gap where one row is in `state`
    pub fn least_gap(&self, state: RowGap, at: GapAt) -> i64 {
        let mut least = i64::MAX;
        for other in RowGap::ALL {
            for cross_left in [false, true] {
                for cross_right in [false, true] {
                    for rows in [[state, other], [other, state]] {
                        if !RowGap::possible(rows, cross_left, cross_right, at) {
                            continue;
                        }
                        let total = self.gap_pitches(rows, cross_left, cross_right, at).iter().map(|p| p.nm).sum();
                        least = least.min(total);
                    }
                }
            }
        }
        least
    }
}

/// What one device row holds at a gap between two poly lines: nothing, a shared diffusion node
/// with or without contacts, or a break with a contacted node on both sides or on one side.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum RowGap {
    Empty,
    Contacted,
    Uncontacted,
    Split,
    LeftOnly,
    RightOnly,
}

impl RowGap {
    pub const ALL: [RowGap; 6] = [RowGap::Empty, RowGap::Contacted, RowGap::Uncontacted, RowGap::Split, RowGap::LeftOnly, RowGap::RightOnly];

    /// a terminal in the left contact column (a shared node's contacts count as left)
    pub fn has_left(self) -> bool {
        matches!(self, RowGap::Contacted | RowGap::Split | RowGap::LeftOnly)
    }

    pub fn has_right(self) -> bool {
        matches!(self, RowGap::Split | RowGap::RightOnly)
    }

    pub fn broken(self) -> bool {
        matches!(self, RowGap::Split | RowGap::LeftOnly | RowGap::RightOnly)
    }

    pub fn one_sided(self) -> bool {
        matches!(self, RowGap::LeftOnly | RowGap::RightOnly)
    }

    /// the state that the mirror image of the gap shows
    pub fn mirrored(self) -> RowGap {
        match self {
            RowGap::LeftOnly => RowGap::RightOnly,
            RowGap::RightOnly => RowGap::LeftOnly,
            other => other,
        }
    }

    pub fn tag(self) -> &'static str {
        match self {
            RowGap::Empty => "e",
            RowGap::Contacted => "c",
            RowGap::Uncontacted => "u",
            RowGap::Split => "s",
            RowGap::LeftOnly => "l",
            RowGap::RightOnly => "r",
        }
    }

    /// whether a row can be in this state at a gap there
    pub fn fits(self, at: GapAt) -> bool {
        match at {
            GapAt::Start => matches!(self, RowGap::Empty | RowGap::RightOnly),
            GapAt::End => matches!(self, RowGap::Empty | RowGap::LeftOnly),
            GapAt::Inner => true,
        }
    }

    /// whether the two rows and the crossing flags can occur together at a gap
    pub fn possible(rows: [RowGap; 2], cross_left: bool, cross_right: bool, at: GapAt) -> bool {
        rows.iter().all(|r| r.fits(at))
            && rows != [RowGap::Empty, RowGap::Empty]
            && (!cross_left || rows.iter().all(|r| r.has_left()))
            && (!cross_right || rows.iter().all(|r| r.has_right()))
    }
}

/// Where a gap lies: before the first poly line, between two, or after the last.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GapAt {
    Start,
    Inner,
    End,
}

/// One pitch of a gap; the compaction spreads slack only over widenable pitches.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pitch {
    pub nm: i64,
    pub widenable: bool,
}

impl Pitch {
    pub fn fixed(nm: i64) -> Pitch {
        Pitch { nm, widenable: false }
    }

    pub fn widenable(nm: i64) -> Pitch {
        Pitch { nm, widenable: true }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    // rule values of ihp-sg13g2 in nm, typed here for the hand-worked gaps only
    pub(crate) fn kit() -> Tech {
        let template = Template::read(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/template.toml")).unwrap();
        Tech {
            grid: 5,
            gate_length: 130,
            poly_width: 130,
            poly_space: 180,
            poly_endcap: 180,
            poly_activ_space: 70,
            cont: 160,
            cont_space: 180,
            cont_activ_enclosure: 70,
            cont_poly_enclosure: 70,
            gate_cont_activ_space: 140,
            cont_gate_space: 110,
            activ_space: 210,
            psd_activ_enclosure: 180,
            nwell_activ_enclosure: 310,
            m1_width: 160,
            m1_space: 180,
            m1_endcap: 50,
            m1_wide_space: 220,
            m1_min_area: 90_000,
            m2_width: 200,
            m2_space: 210,
            m2_min_area: 144_000,
            via1_space: 220,
            via1_m1_xx: (290, 190),
            via1_m1_yx: (190, 290),
            via1_cut: 190,
            via1_m2: (290, 190),
            template,
            nmos_row: (0, 0),
            pmos_row: (0, 0),
            rows: vec![],
            band: vec![],
        }
    }

    fn nm(pitches: &[Pitch]) -> Vec<i64> {
        pitches.iter().map(|p| p.nm).collect()
    }

    #[test]
    fn split_column_with_one_row_ending_and_one_starting() {
        // half contacted 65 + 110 + 80 = 255, strap pitch 160 + 180 = 340
        let gap = kit().gap_pitches([RowGap::LeftOnly, RowGap::RightOnly], false, false, GapAt::Inner);
        assert_eq!(nm(&gap), vec![255, 340, 255]);
        assert_eq!(gap.iter().map(|p| p.nm).sum::<i64>(), 850);
        assert_eq!(gap.iter().map(|p| p.widenable).collect::<Vec<_>>(), vec![true, false, true]);
    }

    #[test]
    fn mirrored_gap_reads_its_image_backwards() {
        let tech = kit();
        // the image of a row that ends beside a shared node would be one column, the clearance of
        // the one-sided Activ (150 + 70 + 65 = 285) first; the model charges two columns (850)
        // for a row that begins, so the compaction never lays this image
        assert_eq!(nm(&tech.gap_pitches([RowGap::Contacted, RowGap::LeftOnly], false, false, GapAt::Inner)), vec![255, 285]);
        assert_eq!(nm(&tech.mirrored_gap_pitches([RowGap::Contacted, RowGap::RightOnly], false, false)), vec![285, 255]);
        assert_eq!(tech.gap_pitches([RowGap::Contacted, RowGap::RightOnly], false, false, GapAt::Inner).iter().map(|p| p.nm).sum::<i64>(), 850);
        // a crossing in the gap's own right column takes the pad pitch on the right
        assert_eq!(nm(&tech.gap_pitches([RowGap::Split, RowGap::Contacted], true, false, GapAt::Inner)), vec![390, 510, 255]);
        assert_eq!(nm(&tech.mirrored_gap_pitches([RowGap::Split, RowGap::Contacted], false, true)), vec![255, 510, 390]);
    }

    #[test]
    fn crossing_terminals_take_the_pad_pitch() {
        // half crossing: pad 80 + 50, M1.b 180, half strap 80 = 390
        let tech = kit();
        let shared = tech.gap_pitches([RowGap::Contacted, RowGap::Contacted], true, false, GapAt::Inner);
        assert_eq!(nm(&shared), vec![390, 390]);
        assert!(shared.iter().all(|p| !p.widenable));
        assert_eq!(nm(&tech.gap_pitches([RowGap::Contacted, RowGap::Contacted], false, false, GapAt::Inner)), vec![255, 255]);
        // a break in one row beside a crossing shared node: 390 + (2 * 150 + 210) + 255
        let split = tech.gap_pitches([RowGap::Split, RowGap::Contacted], true, false, GapAt::Inner);
        assert_eq!(nm(&split), vec![390, 510, 255]);
        assert_eq!(nm(&tech.gap_pitches([RowGap::Split, RowGap::Split], true, true, GapAt::Inner)), vec![390, 510, 390]);
    }

    #[test]
    fn row_ends_and_cell_edges() {
        let tech = kit();
        // one row ends: 255, then 150 + 70 + 65 to the next poly
        assert_eq!(nm(&tech.gap_pitches([RowGap::LeftOnly, RowGap::Empty], false, false, GapAt::Inner)), vec![255, 285]);
        assert_eq!(nm(&tech.gap_pitches([RowGap::Uncontacted, RowGap::Empty], false, false, GapAt::Inner)), vec![310]);
        // end margin: Activ 150 past the contact and 180 - 70 inside the edge for pSD.c
        assert_eq!(nm(&tech.gap_pitches([RowGap::RightOnly, RowGap::RightOnly], false, true, GapAt::Start)), vec![260, 390]);
        assert_eq!(nm(&tech.gap_pitches([RowGap::LeftOnly, RowGap::Empty], false, false, GapAt::End)), vec![255, 260]);
    }

    #[test]
    fn contact_to_gate_space_moves_the_split_column() {
        let mut tech = kit();
        tech.cont_gate_space = 0;
        let gap = tech.gap_pitches([RowGap::LeftOnly, RowGap::RightOnly], false, false, GapAt::Inner);
        assert_eq!(nm(&gap), vec![145, 340, 145]);
    }

    #[test]
    fn impossible_states_are_left_out() {
        assert!(!RowGap::possible([RowGap::Empty, RowGap::Empty], false, false, GapAt::Inner));
        assert!(!RowGap::possible([RowGap::Contacted, RowGap::RightOnly], false, false, GapAt::Start));
        assert!(!RowGap::possible([RowGap::LeftOnly, RowGap::RightOnly], true, false, GapAt::Inner));
        assert!(RowGap::possible([RowGap::Split, RowGap::RightOnly], false, true, GapAt::Inner));
    }
}
