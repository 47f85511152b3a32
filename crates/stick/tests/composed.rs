use gds21::{GdsElement, GdsLibrary};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

// composed library cells and the pin pairs that their mirror pairs make
const CELLS: &[(&str, &[(&str, &str)])] = &[("gec_arbiter_switch_1", &[("TI", "BI"), ("TO", "BO")])];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

type Polygon = Vec<(i64, i64)>;

struct Views {
    shapes: BTreeMap<(i16, i16), Vec<Polygon>>,
    texts: Vec<(String, i16, i64, i64)>,
    width: i64,
    axis: (i64, i64),
}

fn views(cell: &str) -> Views {
    let gds = root().join(format!("build/gds/{cell}.gds"));
    let library = GdsLibrary::load(&gds).unwrap_or_else(|e| panic!("{}: {e:?}", gds.display()));
    let top = library.structs.iter().find(|s| s.name == cell).expect("no top cell");
    let mut shapes: BTreeMap<(i16, i16), Vec<Polygon>> = BTreeMap::new();
    let mut texts = vec![];
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(b) => shapes.entry((b.layer, b.datatype)).or_default().push(b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect()),
            GdsElement::GdsTextElem(t) => texts.push((t.string.clone(), t.layer, t.xy.x as i64, t.xy.y as i64)),
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => panic!("{cell}: the composed cell is flat, without references"),
            _ => {}
        }
    }
    let json = root().join(format!("build/cells/{cell}/composed.json"));
    let parts: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&json).unwrap_or_else(|e| panic!("{}: {e}", json.display()))).unwrap();
    let number = |key: &str| parts[key].as_i64().unwrap_or_else(|| panic!("{}: no {key}", json.display()));
    Views { shapes, texts, width: number("width"), axis: (number("axis_x0"), number("axis_x1")) }
}

fn inside(polygon: &Polygon, x: f64, y: f64) -> bool {
    let mut hit = false;
    let n = polygon.len();
    for i in 0..n {
        let (x0, y0) = (polygon[i].0 as f64, polygon[i].1 as f64);
        let (x1, y1) = (polygon[(i + 1) % n].0 as f64, polygon[(i + 1) % n].1 as f64);
        if (y0 > y) != (y1 > y) && x < x0 + (y - y0) * (x1 - x0) / (y1 - y0) {
            hit = !hit;
        }
    }
    hit
}

/// Cells of the coordinate grid, within an x range, that one set of polygons covers and the
/// other does not.
fn differences(a: &[Polygon], b: &[Polygon], x_range: (i64, i64)) -> Vec<(i64, i64)> {
    let mut xs: BTreeSet<i64> = [x_range.0, x_range.1].into();
    let mut ys: BTreeSet<i64> = BTreeSet::new();
    for p in a.iter().chain(b).flatten() {
        if p.0 > x_range.0 && p.0 < x_range.1 {
            xs.insert(p.0);
        }
        ys.insert(p.1);
    }
    let (xs, ys): (Vec<i64>, Vec<i64>) = (xs.into_iter().collect(), ys.into_iter().collect());
    let mut found = vec![];
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            let (cx, cy) = ((x[0] + x[1]) as f64 / 2.0, (y[0] + y[1]) as f64 / 2.0);
            if a.iter().any(|p| inside(p, cx, cy)) != b.iter().any(|p| inside(p, cx, cy)) {
                found.push((x[0], y[0]));
            }
        }
    }
    found
}

#[test]
fn right_half_is_the_mirror_image_of_the_left() {
    for (cell, pins) in CELLS {
        let views = views(cell);
        let (x0, x1) = views.axis;
        assert!(x0 > 0 && x1 > x0 && views.width - x1 == x0, "{cell}: parts {x0} {x1} of {}", views.width);
        for (layer, polygons) in &views.shapes {
            let image: Vec<Polygon> = polygons.iter().map(|p| p.iter().map(|&(x, y)| (views.width - x, y)).collect()).collect();
            let far = 10 * views.width;
            let wrong = differences(&image, polygons, (x1, far));
            assert!(wrong.is_empty(), "{cell}: layer {layer:?} right of the axis part differs from the left's image at {:?}", &wrong[..wrong.len().min(5)]);
        }

        let image = |name: &str| pins.iter().find_map(|&(a, b)| if a == name { Some(b) } else if b == name { Some(a) } else { None }).unwrap_or(name).to_string();
        for (name, layer, x, y) in views.texts.iter().filter(|t| t.2 < x0) {
            let twin = (image(name), *layer, views.width - x, *y);
            assert!(views.texts.contains(&twin), "{cell}: label {name} at {x} {y} has no image {twin:?}");
        }
        for (name, _, x, _) in &views.texts {
            if image(name) != *name {
                assert!(*x < x0 || *x > x1, "{cell}: label {name} of a paired pin lies in the axis part");
            }
        }
    }
}

#[test]
fn pins_are_drawn_once() {
    for (cell, _) in CELLS {
        let views = views(cell);
        let mut count: BTreeMap<&str, usize> = BTreeMap::new();
        for (name, ..) in &views.texts {
            *count.entry(name).or_default() += 1;
        }
        let cdl = std::fs::read_to_string(root().join(format!("cells/{cell}/{cell}.cdl"))).unwrap();
        let ports: Vec<&str> = cdl.lines().find(|l| l.to_uppercase().starts_with(".SUBCKT")).unwrap().split_whitespace().skip(2).collect();
        for port in &ports {
            assert_eq!(count.get(port), Some(&1), "{cell}: label {port} in the GDS");
        }
        assert_eq!(count.len(), ports.len(), "{cell}: labels {count:?} against ports {ports:?}");

        let lef = std::fs::read_to_string(root().join(format!("build/lef/{cell}.lef"))).unwrap();
        for port in &ports {
            let blocks = lef.lines().filter(|l| l.trim() == format!("PIN {port}")).count();
            assert_eq!(blocks, 1, "{cell}: PIN {port} in the LEF");
        }
    }
}

#[test]
fn crossing_pairs_have_equal_via1_and_metal2() {
    for (cell, _) in CELLS {
        let json = root().join(format!("build/cells/{cell}/composed.json"));
        let parts: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&json).unwrap()).unwrap();
        let (x0, x1) = (parts["axis_x0"].as_i64().unwrap(), parts["axis_x1"].as_i64().unwrap());
        let mut vias: BTreeMap<(String, bool), i64> = BTreeMap::new();
        let mut metal2: BTreeMap<(String, bool), i64> = BTreeMap::new();
        for wire in parts["wires"].as_array().expect("no wires") {
            let net = wire["net"].as_str().unwrap().to_string();
            let (a, b) = (&wire["a"], &wire["b"]);
            let point = |v: &serde_json::Value| (v[0].as_str().unwrap().to_string(), v[1].as_i64().unwrap(), v[2].as_i64().unwrap());
            let (a, b) = (point(a), point(b));
            let in_axis = a.1 >= x0 && a.1 <= x1 && b.1 >= x0 && b.1 <= x1;
            let layers = [a.0.as_str(), b.0.as_str()];
            for part in [false, true] {
                if part && !in_axis {
                    continue;
                }
                if layers.contains(&"M1") && layers.contains(&"M2") {
                    *vias.entry((net.clone(), part)).or_default() += 1;
                } else if layers == ["M2", "M2"] {
                    *metal2.entry((net.clone(), part)).or_default() += (a.1 - b.1).abs() + (a.2 - b.2).abs();
                }
            }
        }
        let pairs = parts["pairs"].as_array().expect("no pairs");
        assert!(!pairs.is_empty(), "{cell}: no mirror pairs in the composed routing");
        for pair in pairs {
            let (a, b) = (pair[0].as_str().unwrap().to_string(), pair[1].as_str().unwrap().to_string());
            for part in [false, true] {
                let get = |map: &BTreeMap<(String, bool), i64>, net: &String| map.get(&(net.clone(), part)).copied().unwrap_or(0);
                assert_eq!(get(&vias, &a), get(&vias, &b), "{cell}: Via1 of {a} and {b} (axis part only: {part})");
                assert_eq!(get(&metal2, &a), get(&metal2, &b), "{cell}: Metal2 length of {a} and {b} (axis part only: {part})");
            }
        }
    }
}
