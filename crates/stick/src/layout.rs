//! Shapes of a placed and routed cell on the kit's layers.

use crate::drawn::{Direction, Drawn, Pin, Rect, Shape, Use};
use crate::netlist::{Netlist, PinDir};
use crate::place::{ColumnKind, Placed, Problem, Row};
use crate::route::{EdgeKind, Grid, Layer, Routed, Space};
use crate::tech::Tech;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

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

    // devices: Activ, and the poly lines over their full extent
    for (i, d) in problem.devices.iter().enumerate() {
        let at = &placed.devices[i];
        let (y0, y1) = match d.row {
            Row::N => (tech.nmos_row.0, tech.nmos_row.0 + d.w),
            Row::P => (tech.pmos_row.1 - d.w, tech.pmos_row.1),
        };
        shape(&mut shapes, ACTIV, Rect::new(at.x0, y0, at.x1, y1), "");
    }
    for &(col, net, rect) in &grid.lines {
        if !matches!(placed.columns[col].kind, ColumnKind::Poly { .. }) {
            bail!("internal: poly line on a contact column");
        }
        shape(&mut shapes, POLY, rect, &net_name(net));
    }

    // contacts of each strap's run; its Metal1 is drawn with the wires
    for (s, strap) in grid.straps.iter().enumerate() {
        let x = grid.xs[strap.column];
        let run = &strap.runs[routed.runs[s]];
        for &y in &run.contacts {
            shape(&mut shapes, CONT, square(x, y, tech.cont / 2), &strap.terminal.net);
        }
    }

    // routed wires, gate contacts and vias
    let point = |n: (Layer, usize, usize)| (grid.xs[n.1], grid.ys[n.2]);
    for (i, e) in grid.edges.iter().enumerate() {
        if !routed.used[i] || e.fixed {
            continue;
        }
        if !routed.nid.contains_key(&e.a) {
            bail!("internal: used edge {i} has no net");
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

    // gaps between two joined shapes of one net, filled so that no notch is left
    let features = grid.features(tech);
    for p in grid.pairs(tech, &features) {
        let (a, b) = (&features[p.a], &features[p.b]);
        let Some(edge) = p.joint else { continue };
        if p.touch || !routed.used[edge] || !grid.is_present(a, routed) || !grid.is_present(b, routed) {
            continue;
        }
        let layer = match a.space {
            Space::Poly => POLY,
            Space::M1 => METAL1,
            Space::M2 => METAL2,
            _ => continue,
        };
        let Some(id) = grid.net_in(a, routed) else { bail!("internal: joined shape at {:?} has no net", a.node) };
        let net = net_name(id);
        let (ra, rb) = (a.rect, b.rect);
        let fill = if ra.x1 < rb.x0 || rb.x1 < ra.x0 {
            Rect::new(ra.x1.min(rb.x1), ra.y0.max(rb.y0), ra.x0.max(rb.x0), ra.y1.min(rb.y1))
        } else {
            Rect::new(ra.x0.max(rb.x0), ra.y1.min(rb.y1), ra.x1.min(rb.x1), ra.y0.max(rb.y0))
        };
        if fill.width() > 0 && fill.height() > 0 {
            shape(&mut shapes, layer, fill, &net);
        }
    }

    // holes narrower than the space inside one net's metal, where joined shapes close a loop
    for (layer, space) in [(METAL1, tech.m1_space), (METAL2, tech.m2_space)] {
        for (net, rect) in notch_fills(&shapes, layer, space, tech.grid) {
            shape(&mut shapes, layer, rect, &net);
        }
    }

    // rail nets on the first or last row join their rail by one drop for each run of joined
    // nodes; a drop at every node would leave slots between drops, and one block under a long
    // run would be wide metal beside the next row
    let last = grid.ys.len() - 1;
    for (side, row) in [(0, 0), (1, last)] {
        let Some(rail) = grid.rail_net[side] else { continue };
        let on = |c: usize| {
            let node = (Layer::M1, c, row);
            routed.nid.get(&node) == Some(&rail) && grid.edges.iter().enumerate().any(|(i, e)| routed.used[i] && (e.a == node || e.b == node))
        };
        let joined = |c: usize| {
            grid.edges.iter().enumerate().any(|(i, e)| routed.used[i] && e.kind == EdgeKind::Wire && e.a == (Layer::M1, c, row) && e.b == (Layer::M1, c + 1, row))
        };
        let mut c = 0;
        while c < grid.xs.len() {
            if !on(c) {
                c += 1;
                continue;
            }
            let first = c;
            while c + 1 < grid.xs.len() && on(c + 1) && joined(c) {
                c += 1;
            }
            let (y0, y1) = if side == 0 { (0, grid.ys[row]) } else { (grid.ys[row], height) };
            shape(&mut shapes, METAL1, Rect::new(grid.xs[first] - tech.m1_width / 2, y0, grid.xs[first] + tech.m1_width / 2, y1), &net_name(rail));
            c += 1;
        }
    }

    // pins: the run of Via1 landings of each pin net, and every Metal1 shape of that net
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
            let Some(&(_, c0, c1, r)) = routed.pins.iter().find(|p| Some(p.0) == id) else {
                bail!("pin {name} has no landing in the routing");
            };
            let rect = grid.pin_rect(tech, c0, c1, r);
            shape(&mut shapes, METAL1, rect, name);
            label = Some(((rect.x0 + rect.x1) / 2 / tech.grid * tech.grid, (rect.y0 + rect.y1) / 2 / tech.grid * tech.grid));
        }
        // a router's Via1 may sit anywhere on a signal pin, so its Metal1 keeps a landing
        // clear of the side edges; net metal nearer an edge is left to the obstructions
        let clear = tech.pin_edge_clearance();
        let rects: Vec<Rect> = shapes
            .iter()
            .filter(|s| s.layer == METAL1 && &s.net == name)
            .map(|s| s.rect)
            .filter(|r| usage != Use::Signal || (r.x0 >= clear && r.x1 <= width - clear))
            .collect();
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
    check_metal_area(&shapes, METAL1, tech.m1_min_area)?;
    check_metal_area(&shapes, METAL2, tech.m2_min_area)?;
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

/// Every connected piece of one metal must meet the kit's least area.
fn check_metal_area(shapes: &[Shape], layer: &str, least: i64) -> Result<()> {
    let pieces = connected(shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect());
    for rects in &pieces {
        let area = crate::route::metal_area(rects);
        if area < least {
            bail!("a {layer} piece at {:?} has {} nm2, below the least area {} nm2", rects[0], area, least);
        }
    }
    Ok(())
}

/// Metal that closes the notches and holes of one connected piece of a net narrower than
/// `space`, which the deck's space rule flags even within one net: a closing of the piece with
/// a square of the space's size, on the drawing grid. Nothing is added within the space of
/// another net's shape, and nothing touches another piece of the same net, so a piece that the
/// wiring left apart stays apart.
fn notch_fills(shapes: &[Shape], layer: &str, space: i64, grid: i64) -> Vec<(String, Rect)> {
    let mut nets: Vec<&str> = shapes.iter().filter(|s| s.layer == layer && !s.net.is_empty()).map(|s| s.net.as_str()).collect();
    nets.sort();
    nets.dedup();
    // a square of space / grid pixels fits in no gap narrower than the space
    let size = (space / grid) as usize;
    let (ahead, behind) = (size / 2, size - 1 - size / 2);
    let reach = size as i64;
    let mut out = vec![];
    let pieces: Vec<(&str, Vec<Rect>)> = nets
        .iter()
        .flat_map(|&net| connected(shapes.iter().filter(|s| s.layer == layer && s.net == net).map(|s| s.rect).collect()).into_iter().map(move |p| (net, p)))
        .collect();
    for (index, (net, own)) in pieces.iter().enumerate() {
        let net = *net;
        let own = own.clone();
        let others: Vec<Rect> = shapes.iter().filter(|s| s.layer == layer && s.net != net).map(|s| s.rect).collect();
        let siblings: Vec<Rect> = pieces.iter().enumerate().filter(|(j, p)| *j != index && p.0 == net).flat_map(|(_, p)| p.1.clone()).collect();
        let x0 = own.iter().map(|r| r.x0).min().unwrap() - (reach + 1) * grid;
        let y0 = own.iter().map(|r| r.y0).min().unwrap() - (reach + 1) * grid;
        let nx = ((own.iter().map(|r| r.x1).max().unwrap() - x0) / grid + reach + 2) as usize;
        let ny = ((own.iter().map(|r| r.y1).max().unwrap() - y0) / grid + reach + 2) as usize;
        let paint = |rects: &[Rect], grow: i64| {
            let mut map = vec![false; nx * ny];
            for r in rects {
                let (a0, a1) = (((r.x0 - grow - x0) / grid).max(0), ((r.x1 + grow - x0 + grid - 1) / grid).min(nx as i64));
                let (b0, b1) = (((r.y0 - grow - y0) / grid).max(0), ((r.y1 + grow - y0 + grid - 1) / grid).min(ny as i64));
                for b in b0..b1 {
                    for a in a0..a1 {
                        map[b as usize * nx + a as usize] = true;
                    }
                }
            }
            map
        };
        let metal = paint(&own, 0);
        let mut keep_out = paint(&others, space - grid);
        for (cell, near) in keep_out.iter_mut().zip(paint(&siblings, grid)) {
            *cell |= near;
        }
        let closed = spread(&spread(&metal, nx, ny, behind, ahead, true), nx, ny, ahead, behind, false);

        // added pixels, as runs along each row merged into rects over equal runs
        let mut open: BTreeMap<(usize, usize), usize> = BTreeMap::new();
        let flush = |a: usize, b: usize, from: usize, to: usize, out: &mut Vec<(String, Rect)>| {
            out.push((net.to_string(), Rect::new(x0 + a as i64 * grid, y0 + from as i64 * grid, x0 + b as i64 * grid, y0 + to as i64 * grid)));
        };
        for row in 0..=ny {
            let mut runs = BTreeSet::new();
            if row < ny {
                let mut a = 0;
                while a < nx {
                    let add = |a: usize| closed[row * nx + a] && !metal[row * nx + a] && !keep_out[row * nx + a];
                    if add(a) {
                        let start = a;
                        while a < nx && add(a) {
                            a += 1;
                        }
                        runs.insert((start, a));
                    } else {
                        a += 1;
                    }
                }
            }
            let ended: Vec<(usize, usize)> = open.keys().filter(|k| !runs.contains(k)).copied().collect();
            for k in ended {
                let from = open.remove(&k).unwrap();
                flush(k.0, k.1, from, row, &mut out);
            }
            for k in runs {
                open.entry(k).or_insert(row);
            }
        }
    }
    out
}

/// Groups of rects that overlap or touch, each one connected piece of metal.
fn connected(rects: Vec<Rect>) -> Vec<Vec<Rect>> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(g: &mut [usize], i: usize) -> usize {
        let mut i = i;
        while g[i] != i {
            g[i] = g[g[i]];
            i = g[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            let (a, b) = (rects[i], rects[j]);
            if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                let (ri, rj) = (root(&mut group, i), root(&mut group, j));
                group[ri] = rj;
            }
        }
    }
    let mut pieces: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (i, r) in rects.iter().enumerate() {
        let key = root(&mut group, i);
        pieces.entry(key).or_default().push(*r);
    }
    pieces.into_values().collect()
}

/// Dilation (or erosion) by a square from `before` pixels behind each pixel to `after` ahead,
/// one axis after the other.
fn spread(map: &[bool], nx: usize, ny: usize, before: usize, after: usize, grow: bool) -> Vec<bool> {
    let pass = |src: &[bool], along_x: bool| -> Vec<bool> {
        let mut dst = vec![!grow; nx * ny];
        let (outer, inner) = if along_x { (ny, nx) } else { (nx, ny) };
        for o in 0..outer {
            let at = |i: usize| if along_x { o * nx + i } else { i * nx + o };
            // count of set pixels in the window around each pixel
            let mut prefix = vec![0usize; inner + 1];
            for i in 0..inner {
                prefix[i + 1] = prefix[i] + src[at(i)] as usize;
            }
            for i in 0..inner {
                let lo = i.saturating_sub(before);
                let hi = (i + after + 1).min(inner);
                let set = prefix[hi] - prefix[lo];
                dst[at(i)] = if grow { set > 0 } else { set == hi - lo && i >= before && i + after < inner };
            }
        }
        dst
    };
    let first = pass(map, true);
    pass(&first, false)
}

#[cfg(test)]
mod hole_tests {
    use super::*;

    fn metal(net: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
        Shape { layer: METAL1.to_string(), rect: Rect::new(x0, y0, x1, y1), net: net.to_string() }
    }

    // a square loop of 160 nm wires around a hole of w by 180 nm
    fn ring(w: i64) -> Vec<Shape> {
        vec![
            metal("A", 0, 0, w + 320, 160),
            metal("A", 0, 340, w + 320, 500),
            metal("A", 0, 0, 160, 500),
            metal("A", w + 160, 0, w + 320, 500),
        ]
    }

    #[test]
    fn a_hole_narrower_than_the_space_is_filled() {
        let holes = notch_fills(&ring(175), METAL1, 180, 5);
        assert_eq!(holes, vec![("A".to_string(), Rect::new(160, 160, 335, 340))]);
        // 180 nm each way is no notch
        assert!(notch_fills(&ring(180), METAL1, 180, 5).is_empty());
    }

    #[test]
    fn a_hole_that_another_net_enters_is_left() {
        let mut shapes = ring(175);
        shapes.push(metal("B", 200, 200, 250, 250));
        assert!(notch_fills(&shapes, METAL1, 180, 5).iter().all(|(net, _)| net != "A"));
    }

    #[test]
    fn an_open_notch_is_closed_and_a_wide_one_left() {
        let mut shapes = ring(175);
        shapes.remove(1);
        assert_eq!(notch_fills(&shapes, METAL1, 180, 5), vec![("A".to_string(), Rect::new(160, 160, 335, 500))]);
        let mut wide = ring(180);
        wide.remove(1);
        assert!(notch_fills(&wide, METAL1, 180, 5).is_empty());
    }

    #[test]
    fn two_pieces_of_one_net_stay_apart() {
        let shapes = vec![metal("A", 0, 0, 500, 160), metal("A", 600, 0, 1100, 160)];
        assert!(notch_fills(&shapes, METAL1, 180, 5).is_empty());
    }

    #[test]
    fn an_inner_corner_is_left() {
        let shapes = vec![metal("A", 0, 0, 1000, 160), metal("A", 0, 0, 160, 1000)];
        assert!(notch_fills(&shapes, METAL1, 180, 5).is_empty());
    }
}
