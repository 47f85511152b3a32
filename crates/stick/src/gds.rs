use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::drawn::{Drawn, Rect};

const LIBRARY_NAME: &str = "gec";

const PIN_LAYER: &str = "Metal1.pin";
const LABEL_LAYER: &str = "Metal1.text";

pub fn write_gds(
    cell: &Drawn,
    layers: &dyn Fn(&str) -> Result<(i16, i16)>,
    path: &Path,
) -> Result<()> {
    let lookup =
        |name: &str| layers(name).with_context(|| format!("layer {name} of cell {}", cell.name));
    if cell.name.is_empty() {
        bail!("cell without a name");
    }

    let mut elems = Vec::new();
    for shape in &cell.shapes {
        let (layer, datatype) = lookup(&shape.layer)?;
        elems.push(boundary(layer, datatype, &shape.rect).with_context(|| {
            format!(
                "{} shape of net '{}' in cell {}",
                shape.layer, shape.net, cell.name
            )
        })?);
    }

    let (pin_layer, pin_type) = lookup(PIN_LAYER)?;
    let (label_layer, label_type) = lookup(LABEL_LAYER)?;
    for (index, pin) in cell.pins.iter().enumerate() {
        if pin.name.is_empty()
            || cell.pins[..index]
                .iter()
                .any(|other| other.name == pin.name)
        {
            bail!(
                "pin name '{}' is empty or repeated in cell {}",
                pin.name,
                cell.name
            );
        }
        if pin.rects.is_empty() {
            bail!("pin {} of cell {} has no rects", pin.name, cell.name);
        }
        let (x, y) = pin.label;
        if !pin
            .rects
            .iter()
            .any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
        {
            bail!(
                "label of pin {} at ({x}, {y}) lies off its rects in cell {}",
                pin.name,
                cell.name
            );
        }
        for rect in &pin.rects {
            elems.push(
                boundary(pin_layer, pin_type, rect)
                    .with_context(|| format!("pin {} of cell {}", pin.name, cell.name))?,
            );
        }
    }
    for pin in &cell.pins {
        elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: label_layer,
            texttype: label_type,
            xy: point(pin.label.0, pin.label.1)
                .with_context(|| format!("label of pin {} in cell {}", pin.name, cell.name))?,
            ..Default::default()
        }));
    }

    let dates = fixed_dates()?;
    let mut library = GdsLibrary::new(LIBRARY_NAME);
    library.dates = dates.clone();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(GdsStruct {
        name: cell.name.clone(),
        dates,
        elems,
    });

    let mut bytes = Vec::new();
    library
        .write(&mut bytes)
        .map_err(|error| anyhow!("encoding GDS of cell {}: {error}", cell.name))?;
    write_replacing(path, &bytes)
}

pub fn read_gds_shapes(path: &Path) -> Result<Vec<((i16, i16), Rect)>> {
    let mut shapes = Vec::new();
    for elem in read_elements(path)? {
        match elem {
            GdsElement::GdsBoundary(b) => shapes.push((
                (b.layer, b.datatype),
                bounding_rect(&b.xy).with_context(|| {
                    format!(
                        "boundary on {}/{} in {}",
                        b.layer,
                        b.datatype,
                        path.display()
                    )
                })?,
            )),
            GdsElement::GdsTextElem(_) => {}
            other => bail!(
                "{}: element not supported by this reader: {other:?}",
                path.display()
            ),
        }
    }
    Ok(shapes)
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: (i16, i16),
    pub text: String,
    pub at: (i64, i64),
}

pub fn read_gds_labels(path: &Path) -> Result<Vec<Label>> {
    let mut labels = Vec::new();
    for elem in read_elements(path)? {
        if let GdsElement::GdsTextElem(t) = elem {
            labels.push(Label {
                layer: (t.layer, t.texttype),
                text: t.string,
                at: (t.xy.x as i64, t.xy.y as i64),
            });
        }
    }
    Ok(labels)
}

fn read_elements(path: &Path) -> Result<Vec<GdsElement>> {
    let library =
        GdsLibrary::load(path).map_err(|error| anyhow!("reading {}: {error}", path.display()))?;
    let unit = library.units.db_unit();
    if ((unit - 1e-9) / 1e-9).abs() > 1e-6 {
        bail!("{}: database unit is {unit} m, not 1 nm", path.display());
    }
    let mut structs = library.structs;
    if structs.len() != 1 {
        bail!(
            "{}: holds {} cells, expected one",
            path.display(),
            structs.len()
        );
    }
    Ok(structs.remove(0).elems)
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement> {
    if rect.x0 >= rect.x1 || rect.y0 >= rect.y1 {
        bail!("empty or inverted rect {rect:?}");
    }
    let corners = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ];
    let xy = corners
        .iter()
        .map(|&(x, y)| point(x, y))
        .collect::<Result<Vec<_>>>()?;
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy,
        ..Default::default()
    }))
}

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let fit = |v: i64| i32::try_from(v).map_err(|_| anyhow!("coordinate {v} nm does not fit GDS"));
    Ok(GdsPoint::new(fit(x)?, fit(y)?))
}

fn bounding_rect(xy: &[GdsPoint]) -> Result<Rect> {
    if xy.len() < 4 {
        bail!("only {} points", xy.len());
    }
    let xs = xy.iter().map(|p| p.x as i64);
    let ys = xy.iter().map(|p| p.y as i64);
    Ok(Rect {
        x0: xs.clone().min().unwrap(),
        x1: xs.max().unwrap(),
        y0: ys.clone().min().unwrap(),
        y1: ys.max().unwrap(),
    })
}

// gds21 only offers the current time as a default, and its chrono types are not
// re-exported, so the fixed stamp goes in through serde.
fn fixed_dates() -> Result<GdsDateTimes> {
    let stamp = "2000-01-01T00:00:00";
    serde_json::from_value(serde_json::json!({ "modified": stamp, "accessed": stamp }))
        .context("building the fixed GDS date")
}

pub(crate) fn write_replacing(path: &Path, bytes: &[u8]) -> Result<()> {
    let file_name = path
        .file_name()
        .ok_or_else(|| anyhow!("{} is not a file path", path.display()))?
        .to_string_lossy();
    let temp: PathBuf = path.with_file_name(format!(".{file_name}.{}.tmp", std::process::id()));
    if let Err(error) = fs::write(&temp, bytes).and_then(|()| fs::rename(&temp, path)) {
        let _ = fs::remove_file(&temp);
        return Err(error).with_context(|| format!("writing {}", path.display()));
    }
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::drawn::{Direction, Pin, Shape, Use};

    pub(crate) fn kit_layer(name: &str) -> Result<(i16, i16)> {
        Ok(match name {
            "Activ.drawing" => (1, 0),
            "Metal1.drawing" => (8, 0),
            "Metal1.pin" => (8, 2),
            "Metal1.text" => (8, 25),
            "Via1.drawing" => (19, 0),
            "Metal2.drawing" => (10, 0),
            "prBoundary.boundary" => (189, 4),
            _ => bail!("no layer {name} in the table"),
        })
    }

    fn shape(layer: &str, net: &str, rect: Rect) -> Shape {
        Shape {
            layer: layer.into(),
            rect,
            net: net.into(),
        }
    }

    fn pin(
        name: &str,
        direction: Direction,
        usage: Use,
        rects: Vec<Rect>,
        label: (i64, i64),
    ) -> Pin {
        Pin {
            name: name.into(),
            direction,
            usage,
            rects,
            label,
            antenna_gate_um2: None,
            antenna_diff_um2: None,
        }
    }

    pub(crate) fn sample() -> Drawn {
        let vdd = Rect::new(0, 3560, 1440, 4000);
        let vss = Rect::new(0, -220, 1440, 220);
        let a = Rect::new(310, 1520, 625, 1850);
        let y_lower = Rect::new(855, 610, 1085, 1700);
        let y_upper = Rect::new(855, 1700, 1085, 3175);
        let mut input = pin("A", Direction::Input, Use::Signal, vec![a], (480, 1680));
        input.antenna_gate_um2 = Some(0.2418);
        let mut output = pin(
            "Y",
            Direction::Output,
            Use::Signal,
            vec![y_lower, y_upper],
            (980, 1690),
        );
        output.antenna_diff_um2 = Some(0.6324);
        Drawn {
            name: "gec_sample_1".into(),
            width: 1440,
            height: 3780,
            site: "CoreSite".into(),
            shapes: vec![
                shape("Activ.drawing", "", Rect::new(310, 590, 1120, 1330)),
                shape("Metal1.drawing", "VDD", vdd),
                shape("Metal1.drawing", "VDD", Rect::new(330, 2235, 590, 4000)),
                shape("Metal1.drawing", "VSS", vss),
                shape("Metal1.drawing", "A", a),
                shape("Metal1.drawing", "Y", y_lower),
                shape("Metal1.drawing", "Y", y_upper),
                shape("Metal1.drawing", "Y", Rect::new(1085, 2400, 1300, 2600)),
                shape("Metal1.drawing", "n1", Rect::new(160, 2400, 260, 3300)),
                shape("Via1.drawing", "n1", Rect::new(115, 2805, 305, 2995)),
                shape("Metal2.drawing", "n1", Rect::new(100, 2700, 320, 3600)),
                shape("prBoundary.boundary", "", Rect::new(0, 0, 1440, 3780)),
            ],
            pins: vec![
                pin("VDD", Direction::Inout, Use::Power, vec![vdd], (705, 3780)),
                input,
                output,
                pin("VSS", Direction::Inout, Use::Ground, vec![vss], (720, -20)),
            ],
        }
    }

    // a folder of its own for every test, removed again when the test ends
    pub(crate) struct Scratch(PathBuf);

    impl Scratch {
        pub(crate) fn new(test: &str) -> Scratch {
            let folder =
                std::env::temp_dir().join(format!("stick-views-{}-{test}", std::process::id()));
            fs::create_dir_all(&folder).unwrap();
            Scratch(folder)
        }
        pub(crate) fn path(&self, name: &str) -> PathBuf {
            self.0.join(name)
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    #[test]
    fn shapes_pins_and_labels_read_back() {
        let scratch = Scratch::new("gds_shapes_pins_and_labels_read_back");
        let path = scratch.path("sample.gds");
        write_gds(&sample(), &kit_layer, &path).unwrap();
        let shapes = read_gds_shapes(&path).unwrap();

        let cell = sample();
        let mut expected: Vec<((i16, i16), Rect)> = cell
            .shapes
            .iter()
            .map(|s| (kit_layer(&s.layer).unwrap(), s.rect))
            .collect();
        for pin in &cell.pins {
            expected.extend(pin.rects.iter().map(|r| ((8, 2), *r)));
        }
        assert_eq!(shapes, expected);
        assert_eq!(shapes.iter().filter(|s| s.0 == (189, 4)).count(), 1);
        assert!(shapes.contains(&((10, 0), Rect::new(100, 2700, 320, 3600))));
        assert!(shapes.contains(&((8, 2), Rect::new(855, 1700, 1085, 3175))));

        let labels = read_gds_labels(&path).unwrap();
        let names: Vec<&str> = labels.iter().map(|l| l.text.as_str()).collect();
        assert_eq!(names, ["VDD", "A", "Y", "VSS"]);
        assert!(labels.iter().all(|l| l.layer == (8, 25)));
        assert_eq!(labels[3].at, (720, -20));

        let library = GdsLibrary::load(&path).unwrap();
        assert_eq!(library.name, "gec");
        assert_eq!(library.structs[0].name, "gec_sample_1");
        assert_eq!(
            serde_json::to_value(&library.units).unwrap(),
            serde_json::json!([1e-3, 1e-9])
        );
    }

    #[test]
    fn two_writes_are_identical() {
        let scratch = Scratch::new("gds_two_writes_are_identical");
        let first = scratch.path("first.gds");
        let second = scratch.path("second.gds");
        write_gds(&sample(), &kit_layer, &first).unwrap();
        write_gds(&sample(), &kit_layer, &second).unwrap();
        write_gds(&sample(), &kit_layer, &second).unwrap();
        assert_eq!(fs::read(&first).unwrap(), fs::read(&second).unwrap());
        assert_eq!(fs::read_dir(&scratch.0).unwrap().count(), 2);

        let library = GdsLibrary::load(&first).unwrap();
        for dates in [&library.dates, &library.structs[0].dates] {
            let stamp = serde_json::to_value(dates).unwrap();
            assert_eq!(stamp["modified"], "2000-01-01T00:00:00");
            assert_eq!(stamp["accessed"], "2000-01-01T00:00:00");
        }
    }

    #[test]
    fn unknown_layer_fails() {
        let scratch = Scratch::new("gds_unknown_layer_fails");
        let mut cell = sample();
        cell.shapes
            .push(shape("Metal9.drawing", "n1", Rect::new(0, 0, 10, 10)));
        let path = scratch.path("unknown.gds");
        let error = write_gds(&cell, &kit_layer, &path).unwrap_err();
        assert!(format!("{error:#}").contains("Metal9.drawing"));
        assert!(!path.exists());
    }

    #[test]
    fn missing_label_layer_fails() {
        let scratch = Scratch::new("gds_missing_label_layer_fails");
        let without_text = |name: &str| {
            if name == "Metal1.text" {
                bail!("no layer {name}")
            }
            kit_layer(name)
        };
        assert!(write_gds(&sample(), &without_text, &scratch.path("notext.gds")).is_err());
    }

    #[test]
    fn missing_folder_fails() {
        let scratch = Scratch::new("gds_missing_folder_fails");
        let path = scratch.path("absent").join("sample.gds");
        assert!(write_gds(&sample(), &kit_layer, &path).is_err());
    }

    #[test]
    fn empty_rect_fails() {
        let scratch = Scratch::new("gds_empty_rect_fails");
        let mut cell = sample();
        cell.shapes[1].rect.y1 = cell.shapes[1].rect.y0;
        assert!(write_gds(&cell, &kit_layer, &scratch.path("empty.gds")).is_err());
    }

    #[test]
    fn pin_without_rects_fails() {
        let scratch = Scratch::new("gds_pin_without_rects_fails");
        let mut cell = sample();
        cell.pins[1].rects.clear();
        assert!(write_gds(&cell, &kit_layer, &scratch.path("bare.gds")).is_err());
    }

    #[test]
    fn label_off_its_pin_fails() {
        let scratch = Scratch::new("gds_label");
        let mut cell = sample();
        cell.pins[1].label = (625, 1850);
        assert!(write_gds(&cell, &kit_layer, &scratch.path("corner.gds")).is_ok());
        cell.pins[1].label = (626, 1850);
        assert!(write_gds(&cell, &kit_layer, &scratch.path("right.gds")).is_err());
        cell.pins[1].label = (625, 1851);
        assert!(write_gds(&cell, &kit_layer, &scratch.path("above.gds")).is_err());
        cell.pins[2].label = (980, 3175);
        cell.pins[1].label = (310, 1520);
        assert!(write_gds(&cell, &kit_layer, &scratch.path("second_rect.gds")).is_ok());
    }

    #[test]
    fn repeated_pin_name_fails() {
        let scratch = Scratch::new("gds_repeated_pin");
        let mut cell = sample();
        cell.pins[2].name = "A".into();
        assert!(write_gds(&cell, &kit_layer, &scratch.path("twice.gds")).is_err());
    }

    #[test]
    fn coordinate_past_i32_fails() {
        let scratch = Scratch::new("gds_coordinate_past_i32_fails");
        let mut cell = sample();
        cell.shapes[1].rect.x1 = i32::MAX as i64 + 1;
        assert!(write_gds(&cell, &kit_layer, &scratch.path("huge.gds")).is_err());
        cell.shapes[1].rect.x1 = i32::MAX as i64;
        assert!(write_gds(&cell, &kit_layer, &scratch.path("edge.gds")).is_ok());
    }

    #[test]
    fn reader_refuses_what_it_cannot_flatten() {
        let scratch = Scratch::new("gds_reader_refuses");
        let square = vec![
            GdsPoint::new(0, 0),
            GdsPoint::new(10, 0),
            GdsPoint::new(10, 10),
            GdsPoint::new(0, 10),
            GdsPoint::new(0, 0),
        ];
        let plain = GdsElement::GdsBoundary(GdsBoundary {
            layer: 8,
            datatype: 0,
            xy: square.clone(),
            ..Default::default()
        });
        let save = |name: &str, library: &GdsLibrary| {
            let path = scratch.path(name);
            library.save(&path).unwrap();
            path
        };
        let library = |units: GdsUnits, cells: Vec<Vec<GdsElement>>| {
            let mut library = GdsLibrary::new("gec");
            library.units = units;
            for (index, elems) in cells.into_iter().enumerate() {
                library.structs.push(GdsStruct {
                    name: format!("cell{index}"),
                    dates: fixed_dates().unwrap(),
                    elems,
                });
            }
            library.dates = fixed_dates().unwrap();
            library
        };
        let nm = || GdsUnits::new(1e-3, 1e-9);

        let good = save("good.gds", &library(nm(), vec![vec![plain.clone()]]));
        assert_eq!(
            read_gds_shapes(&good).unwrap(),
            [((8, 0), Rect::new(0, 0, 10, 10))]
        );

        let path = GdsElement::GdsPath(gds21::GdsPath {
            layer: 8,
            datatype: 0,
            xy: square[..2].to_vec(),
            width: Some(100),
            ..Default::default()
        });
        let with_path = save("path.gds", &library(nm(), vec![vec![plain.clone(), path]]));
        assert!(format!("{:#}", read_gds_shapes(&with_path).unwrap_err()).contains("not supported"));
        let two = save(
            "two.gds",
            &library(nm(), vec![vec![plain.clone()], vec![plain.clone()]]),
        );
        assert!(format!("{:#}", read_gds_shapes(&two).unwrap_err()).contains("expected one"));
        let none = save("none.gds", &library(nm(), vec![]));
        assert!(format!("{:#}", read_gds_shapes(&none).unwrap_err()).contains("expected one"));
        let coarse = save(
            "coarse.gds",
            &library(GdsUnits::new(1e-2, 1e-8), vec![vec![plain]]),
        );
        assert!(format!("{:#}", read_gds_shapes(&coarse).unwrap_err()).contains("not 1 nm"));
    }

    #[test]
    fn garbled_and_missing_files_fail_to_read() {
        let scratch = Scratch::new("gds_garbled_and_missing_files_fail_to_read");
        let path = scratch.path("garbled.gds");
        fs::write(&path, b"not a gds stream").unwrap();
        assert!(read_gds_shapes(&path).is_err());
        assert!(read_gds_shapes(&scratch.path("nothing.gds")).is_err());

        let good = scratch.path("truncated.gds");
        write_gds(&sample(), &kit_layer, &good).unwrap();
        let bytes = fs::read(&good).unwrap();
        fs::write(&good, &bytes[..bytes.len() / 2]).unwrap();
        assert!(read_gds_shapes(&good).is_err());
    }
}
