//! Shapes of a placed and routed cell on the kit's layers.

use crate::drawn::{Direction, Drawn, Pin, Rect, Shape, Use};
use crate::netlist::{Netlist, PinDir};
use crate::place::{ColumnKind, Placed, Problem, Row};
use crate::route::{EdgeKind, Grid, Layer, Routed};
use crate::tech::Tech;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

const ACTIV: &str = "Activ.drawing";
const POLY: &str = "GatPoly.drawing";
const CONT: &str = "Cont.drawing";
const METAL1: &str = "Metal1.drawing";
const VIA1: &str = "Via1.drawing";
const METAL2: &str = "Metal2.drawing";

fn shape(shapes: &mut Vec<Shape>, layer: &str, rect: Rect, net: &str) {
    shapes.push(Shape { layer: layer.to_string(), rect, net: net.to_string() });
}

fn square(x: i64, y: i64, half: i64) -> Rect {
    Rect::new(x - half, y - half, x + half, y + half)
}

#[allow(clippy::too_many_arguments)]
pub fn draw(problem: &Problem, netlist: &Netlist, tech: &Tech, placed: &Placed, grid: &Grid, routed: &Routed, pins: &[String], power: &str, ground: &str) -> Result<Drawn> {
    let t = &tech.template;
    let width = placed.width;
    let height = t.height;
    let mut shapes = vec![];
    let net_name = |id: usize| grid.nets[id - 1].clone();

    // row template: rails, taps, wells, implants, boundary
    let half_rail = t.rail_width / 2;
    let half_tap = t.tap_height / 2;
    for (y, net) in [(0, ground), (height, power)] {
        shape(&mut shapes, METAL1, Rect::new(0, y - half_rail, width, y + half_rail), net);
        shape(&mut shapes, ACTIV, Rect::new(0, y - half_tap, width, y + half_tap), net);
        let mut x = t.tap_offset;
        while x + tech.cont / 2 <= width {
            shape(&mut shapes, CONT, square(x, y, tech.cont / 2), net);
            x += t.tap_pitch;
        }
    }
    for band in [&t.nwell, &t.psd_pmos, &t.psd_tap] {
        shape(&mut shapes, &band.layer, Rect::new(-band.overhang, band.y0, width + band.overhang, band.y1), "");
    }
    shape(&mut shapes, &t.boundary_layer, Rect::new(0, 0, width, height), "");

    // devices: Activ and the poly lines
    let mut poly_span: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
    for (i, d) in problem.devices.iter().enumerate() {
        let at = &placed.devices[i];
        let (y0, y1) = match d.row {
            Row::N => (tech.nmos_row.0, tech.nmos_row.0 + d.w),
            Row::P => (tech.pmos_row.1 - d.w, tech.pmos_row.1),
        };
        shape(&mut shapes, ACTIV, Rect::new(at.x0, y0, at.x1, y1), "");
        let span = poly_span.entry(at.poly).or_insert((i64::MAX, i64::MIN));
        span.0 = span.0.min(y0 - tech.poly_endcap);
        span.1 = span.1.max(y1 + tech.poly_endcap);
    }
    let band_lo = grid.ys[*grid.band.first().unwrap()] - tech.poly_width / 2;
    let band_hi = grid.ys[*grid.band.last().unwrap()] + tech.poly_width / 2;
    for (&col, &(y0, y1)) in &poly_span {
        let x = placed.columns[col].x;
        let ColumnKind::Poly { n, p } = &placed.columns[col].kind else { bail!("internal: device on a contact column") };
        let gate = n.clone().or(p.clone()).unwrap();
        shape(&mut shapes, POLY, Rect::new(x - tech.gate_length / 2, y0.min(band_lo), x + tech.gate_length / 2, y1.max(band_hi)), &gate);
    }

    // straps over contacted diffusion
    for s in &grid.straps {
        let x = grid.xs[s.column];
        let net = &s.terminal.net;
        for &y in &s.contacts {
            shape(&mut shapes, CONT, square(x, y, tech.cont / 2), net);
        }
        let mut y0 = grid.ys[s.rows.0] - tech.m1_width / 2;
        let mut y1 = grid.ys[s.rows.1] + tech.m1_width / 2;
        y0 = y0.min(s.contacts[0] - tech.cont / 2 - tech.m1_endcap);
        y1 = y1.max(s.contacts.last().unwrap() + tech.cont / 2 + tech.m1_endcap);
        if s.to_rail {
            if s.terminal.row == Row::N {
                y0 = 0;
            } else {
                y1 = height;
            }
        }
        shape(&mut shapes, METAL1, Rect::new(x - tech.m1_width / 2, y0, x + tech.m1_width / 2, y1), net);
    }

    // routed wires, gate contacts and vias
    let point = |n: (Layer, usize, usize)| (grid.xs[n.1], grid.ys[n.2]);
    for (i, e) in grid.edges.iter().enumerate() {
        if !routed.used[i] || e.fixed {
            continue;
        }
        let net = net_name(*routed.nid.get(&e.a).unwrap_or(&0).max(&1));
        let (xa, ya) = point(e.a);
        let (xb, yb) = point(e.b);
        match e.kind {
            EdgeKind::Wire => {
                let (layer, half) = match e.a.0 {
                    Layer::Poly => (POLY, tech.poly_width / 2),
                    Layer::M1 => (METAL1, tech.m1_width / 2),
                    Layer::M2 => (METAL2, tech.m2_width / 2),
                };
                shape(&mut shapes, layer, Rect::new(xa.min(xb) - half, ya.min(yb) - half, xa.max(xb) + half, ya.max(yb) + half), &net);
            }
            EdgeKind::GateContact => {
                shape(&mut shapes, CONT, square(xa, ya, tech.cont / 2), &net);
                shape(&mut shapes, POLY, square(xa, ya, tech.poly_pad_half()), &net);
                shape(&mut shapes, METAL1, Rect::new(xa - tech.m1_pad_half(), ya - tech.m1_width / 2, xa + tech.m1_pad_half(), ya + tech.m1_width / 2), &net);
            }
            EdgeKind::Via => {
                shape(&mut shapes, VIA1, square(xa, ya, tech.via1_cut / 2), &net);
                let (w1, h1) = tech.via1_m1_xx;
                shape(&mut shapes, METAL1, Rect::new(xa - w1 / 2, ya - h1 / 2, xa + w1 / 2, ya + h1 / 2), &net);
                let (w2, h2) = tech.via1_m2;
                shape(&mut shapes, METAL2, Rect::new(xa - w2 / 2, ya - h2 / 2, xa + w2 / 2, ya + h2 / 2), &net);
            }
        }
    }

    // rail nets that reach the first or last row join their rail
    let last = grid.ys.len() - 1;
    for (&node, &id) in &routed.nid {
        let (layer, c, r) = node;
        if layer != Layer::M1 || grid.fixed.contains_key(&node) {
            continue;
        }
        let touched = grid.edges.iter().enumerate().any(|(i, e)| routed.used[i] && (e.a == node || e.b == node));
        if !touched {
            continue;
        }
        let x = grid.xs[c];
        if r == 0 && Some(id) == grid.rail_net[0] {
            shape(&mut shapes, METAL1, Rect::new(x - tech.m1_width / 2, 0, x + tech.m1_width / 2, grid.ys[0]), &net_name(id));
        }
        if r == last && Some(id) == grid.rail_net[1] {
            shape(&mut shapes, METAL1, Rect::new(x - tech.m1_width / 2, grid.ys[last], x + tech.m1_width / 2, height), &net_name(id));
        }
    }

    // pins: the Via1 landing of each pin net, and every Metal1 shape of that net
    let mut pin_list = vec![];
    for name in pins {
        let dir = netlist.pin_dirs.get(name).copied().unwrap_or(PinDir::Inout);
        let (direction, usage) = if name == power {
            (Direction::Inout, Use::Power)
        } else if name == ground {
            (Direction::Inout, Use::Ground)
        } else {
            (
                match dir {
                    PinDir::Input => Direction::Input,
                    PinDir::Output => Direction::Output,
                    PinDir::Inout => Direction::Inout,
                },
                Use::Signal,
            )
        };
        let mut label = None;
        if usage == Use::Signal {
            let id = grid.nets.iter().position(|n| n == name).map(|i| i + 1);
            let Some(&(_, c, r, along)) = routed.pins.iter().find(|p| Some(p.0) == id) else {
                bail!("pin {name} has no landing in the routing");
            };
            let (x, y, (w, h)) = if along {
                ((grid.xs[c] + grid.xs[c + 1]) / 2, grid.ys[r], tech.via1_m1_xx)
            } else {
                (grid.xs[c], (grid.ys[r] + grid.ys[r + 1]) / 2, tech.via1_m1_yx)
            };
            shape(&mut shapes, METAL1, Rect::new(x - w / 2, y - h / 2, x + w / 2, y + h / 2), name);
            label = Some((x, y));
        }
        let rects: Vec<Rect> = shapes.iter().filter(|s| s.layer == METAL1 && &s.net == name).map(|s| s.rect).collect();
        let label = label.unwrap_or((width / 2, if usage == Use::Power { height } else { 0 }));
        let gate_area: f64 = problem.devices.iter().filter(|d| &d.gate == name).map(|d| (d.w * d.l) as f64 * 1e-6).sum();
        let diff_area: f64 = diffusion_area(problem, placed, name);
        pin_list.push(Pin {
            name: name.clone(),
            direction,
            usage,
            rects,
            label,
            antenna_gate_um2: (direction == Direction::Input && gate_area > 0.0).then_some(gate_area),
            antenna_diff_um2: (direction == Direction::Output && diff_area > 0.0).then_some(diff_area),
        });
    }
    check_metal_area(&shapes, tech)?;
    Ok(Drawn { name: problem.name.clone(), width, height, site: t.site_name.clone(), shapes, pins: pin_list })
}

/// Drain and source area on a net: each device's Activ from its edge to its poly, in um2.
fn diffusion_area(problem: &Problem, placed: &Placed, net: &str) -> f64 {
    let mut area = 0.0;
    for (i, d) in problem.devices.iter().enumerate() {
        let at = &placed.devices[i];
        let x = placed.columns[at.poly].x;
        let (left, right) = if placed.order.flip[i] { (&d.source, &d.drain) } else { (&d.drain, &d.source) };
        if left == net {
            area += ((x - d.l / 2 - at.x0) * d.w) as f64 * 1e-6;
        }
        if right == net {
            area += ((at.x1 - x - d.l / 2) * d.w) as f64 * 1e-6;
        }
    }
    (area * 1e4).round() / 1e4
}

/// Every connected piece of Metal1 must meet the kit's least area.
fn check_metal_area(shapes: &[Shape], tech: &Tech) -> Result<()> {
    let metal: Vec<&Shape> = shapes.iter().filter(|s| s.layer == METAL1).collect();
    let mut group: Vec<usize> = (0..metal.len()).collect();
    fn root(g: &mut [usize], i: usize) -> usize {
        let mut i = i;
        while g[i] != i {
            g[i] = g[g[i]];
            i = g[i];
        }
        i
    }
    for i in 0..metal.len() {
        for j in i + 1..metal.len() {
            let (a, b) = (metal[i].rect, metal[j].rect);
            if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                let (ri, rj) = (root(&mut group, i), root(&mut group, j));
                group[ri] = rj;
            }
        }
    }
    let mut pieces: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for i in 0..metal.len() {
        let r = root(&mut group, i);
        pieces.entry(r).or_default().push(metal[i].rect);
    }
    for rects in pieces.values() {
        let area = union_area(rects);
        if area < tech.m1_min_area {
            bail!("a Metal1 piece at {:?} has {} nm2, below the least area {} nm2", rects[0], area, tech.m1_min_area);
        }
    }
    Ok(())
}

fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for w in xs.windows(2) {
        let (a, b) = (w[0], w[1]);
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0 <= a && r.x1 >= b).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut top = i64::MIN;
        for (y0, y1) in spans {
            let start = y0.max(top);
            if y1 > start {
                covered += y1 - start;
            }
            top = top.max(y1);
        }
        area += covered * (b - a);
    }
    area
}
