use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use anyhow::{bail, Context, Result};

use crate::drawn::{Direction, Drawn, Pin, Rect, Use};
use crate::gds::write_replacing;

// routing layers of the tech LEF, bottom up, in the order OBS lists them
const ROUTING_LAYERS: [&str; 13] = [
    "Metal1",
    "Via1",
    "Metal2",
    "Via2",
    "Metal3",
    "Via3",
    "Metal4",
    "Via4",
    "Metal5",
    "TopVia1",
    "TopMetal1",
    "TopVia2",
    "TopMetal2",
];

const PIN_LAYER: &str = "Metal1";

pub fn write_lef(cell: &Drawn, path: &Path) -> Result<()> {
    let text = lef_text(cell)?;
    write_replacing(path, text.as_bytes())
}

pub fn lef_text(cell: &Drawn) -> Result<String> {
    check_name("cell", &cell.name)?;
    check_name("site", &cell.site)?;
    if cell.width <= 0 || cell.height <= 0 {
        bail!(
            "cell {} has size {} by {} nm",
            cell.name,
            cell.width,
            cell.height
        );
    }

    let mut pin_names = BTreeSet::new();
    for pin in &cell.pins {
        check_name("pin", &pin.name)?;
        if !pin_names.insert(pin.name.as_str()) {
            bail!("pin {} appears twice in cell {}", pin.name, cell.name);
        }
    }

    let mut ports: Vec<Vec<Rect>> = Vec::new();
    for pin in &cell.pins {
        if pin.rects.is_empty() {
            bail!("pin {} of cell {} has no rects", pin.name, cell.name);
        }
        let mut rects = Vec::new();
        for rect in &pin.rects {
            push_new(&mut rects, *rect)
                .with_context(|| format!("pin {} of cell {}", pin.name, cell.name))?;
        }
        ports.push(rects);
    }

    let mut obstructions: Vec<Vec<Rect>> = vec![Vec::new(); ROUTING_LAYERS.len()];
    for shape in &cell.shapes {
        let Some(layer) = routing_layer(&shape.layer)
            .with_context(|| format!("shape of net '{}' in cell {}", shape.net, cell.name))?
        else {
            continue;
        };
        let context = || {
            format!(
                "{} shape of net '{}' in cell {}",
                shape.layer, shape.net, cell.name
            )
        };
        // a signal pin is the access its pin rects give; the rest of its net is obstruction,
        // so that the router puts no Via1 on metal near the cell's side edges
        let owner = cell.pins.iter().position(|pin| pin.name == shape.net);
        match owner {
            Some(index) if ROUTING_LAYERS[layer] == PIN_LAYER && cell.pins[index].usage != Use::Signal => {
                push_new(&mut ports[index], shape.rect).with_context(context)?
            }
            Some(index) if ROUTING_LAYERS[layer] == PIN_LAYER && cell.pins[index].rects.contains(&shape.rect) => {}
            _ => push_new(&mut obstructions[layer], shape.rect).with_context(context)?,
        }
    }

    let mut text = String::new();
    writeln!(text, "VERSION 5.8 ;")?;
    writeln!(text, "BUSBITCHARS \"[]\" ;")?;
    writeln!(text, "DIVIDERCHAR \"/\" ;")?;
    writeln!(text)?;

    writeln!(text, "MACRO {}", cell.name)?;
    writeln!(text, "  CLASS CORE ;")?;
    writeln!(text, "  ORIGIN 0 0 ;")?;
    writeln!(text, "  FOREIGN {} 0 0 ;", cell.name)?;
    writeln!(
        text,
        "  SIZE {} BY {} ;",
        microns(cell.width),
        microns(cell.height)
    )?;
    writeln!(text, "  SYMMETRY X Y ;")?;
    writeln!(text, "  SITE {} ;", cell.site)?;

    for (pin, rects) in cell.pins.iter().zip(&ports) {
        write_pin(&mut text, pin, rects)
            .with_context(|| format!("pin {} of cell {}", pin.name, cell.name))?;
    }

    if obstructions.iter().any(|rects| !rects.is_empty()) {
        writeln!(text, "  OBS")?;
        for (layer, rects) in ROUTING_LAYERS.iter().zip(&obstructions) {
            if !rects.is_empty() {
                write_layer(&mut text, "    ", layer, rects)?;
            }
        }
        writeln!(text, "  END")?;
    }
    writeln!(text, "END {}", cell.name)?;
    writeln!(text)?;
    writeln!(text, "END LIBRARY")?;
    Ok(text)
}

fn write_pin(text: &mut String, pin: &Pin, rects: &[Rect]) -> Result<()> {
    let direction = match pin.direction {
        Direction::Input => "INPUT",
        Direction::Output => "OUTPUT",
        Direction::Inout => "INOUT",
    };
    let usage = match pin.usage {
        Use::Signal => "SIGNAL",
        Use::Power => "POWER",
        Use::Ground => "GROUND",
    };

    writeln!(text, "  PIN {}", pin.name)?;
    writeln!(text, "    DIRECTION {direction} ;")?;
    writeln!(text, "    USE {usage} ;")?;
    if pin.usage != Use::Signal {
        writeln!(text, "    SHAPE ABUTMENT ;")?;
    }
    if let Some(area) = pin.antenna_diff_um2 {
        writeln!(
            text,
            "    ANTENNADIFFAREA {} LAYER {PIN_LAYER} ;",
            area_text(area)?
        )?;
    }
    if let Some(area) = pin.antenna_gate_um2 {
        writeln!(text, "    ANTENNAMODEL OXIDE1 ;")?;
        writeln!(
            text,
            "    ANTENNAGATEAREA {} LAYER {PIN_LAYER} ;",
            area_text(area)?
        )?;
    }
    writeln!(text, "    PORT")?;
    write_layer(text, "      ", PIN_LAYER, rects)?;
    writeln!(text, "    END")?;
    writeln!(text, "  END {}", pin.name)?;
    Ok(())
}

fn write_layer(text: &mut String, indent: &str, layer: &str, rects: &[Rect]) -> Result<()> {
    writeln!(text, "{indent}LAYER {layer} ;")?;
    for rect in rects {
        writeln!(
            text,
            "{indent}  RECT {} {} {} {} ;",
            microns(rect.x0),
            microns(rect.y0),
            microns(rect.x1),
            microns(rect.y1)
        )?;
    }
    Ok(())
}

// Index into ROUTING_LAYERS for drawn metal and via shapes. Other purposes (pin, text,
// filler) and the front-end layers have no place in the LEF.
fn routing_layer(name: &str) -> Result<Option<usize>> {
    let Some((layer, purpose)) = name.split_once('.') else {
        bail!("layer name '{name}' has no purpose");
    };
    if layer.is_empty() || purpose.is_empty() {
        bail!("layer name '{name}' is incomplete");
    }
    if purpose != "drawing" {
        return Ok(None);
    }
    Ok(ROUTING_LAYERS.iter().position(|known| *known == layer))
}

fn push_new(rects: &mut Vec<Rect>, rect: Rect) -> Result<()> {
    if rect.x0 >= rect.x1 || rect.y0 >= rect.y1 {
        bail!("empty or inverted rect {rect:?}");
    }
    if !rects.contains(&rect) {
        rects.push(rect);
    }
    Ok(())
}

fn check_name(kind: &str, name: &str) -> Result<()> {
    let bad = |c: char| c.is_whitespace() || c.is_control() || matches!(c, ';' | '#' | '"');
    if name.is_empty() || name.chars().any(bad) {
        bail!("{kind} name '{name}' cannot be written to LEF");
    }
    Ok(())
}

/// Nanometres as microns with up to three decimals and no trailing zeros (1440 gives 1.44).
pub fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        return format!("{sign}{whole}");
    }
    let digits = format!("{fraction:03}");
    format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
}

fn area_text(um2: f64) -> Result<String> {
    if !um2.is_finite() || um2 <= 0.0 {
        bail!("antenna area {um2} um2 is not a positive number");
    }
    let text = format!("{um2:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "0" {
        bail!("antenna area {um2} um2 is below the printed resolution");
    }
    Ok(text.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drawn::Shape;
    use crate::gds::tests::{sample, Scratch};
    use lef21::{LefDecimal, LefGeometry, LefLibrary, LefMacro, LefPoint, LefShape};

    fn parsed(cell: &Drawn, scratch: &Scratch) -> LefMacro {
        let path = scratch.path("cell.lef");
        write_lef(cell, &path).unwrap();

        // The lef21 0.2 reader leaves the semicolon after ANTENNAMODEL unread and then
        // stops, so that line is dropped before parsing. The text tests check it.
        let text = std::fs::read_to_string(&path).unwrap();
        let readable: String = text
            .lines()
            .filter(|l| !l.contains("ANTENNAMODEL"))
            .map(|l| format!("{l}\n"))
            .collect();
        let readable_path = scratch.path("readable.lef");
        std::fs::write(&readable_path, readable).unwrap();
        let mut library = LefLibrary::open(&readable_path).unwrap();
        assert_eq!(library.macros.len(), 1);
        library.macros.remove(0)
    }

    fn lef_rect(rect: Rect) -> LefGeometry {
        let point = |x: i64, y: i64| LefPoint {
            x: LefDecimal::new(x, 3),
            y: LefDecimal::new(y, 3),
        };
        LefGeometry::Shape(LefShape::Rect(
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y1),
        ))
    }

    fn port_rects(cell: &LefMacro, pin: &str) -> Vec<LefGeometry> {
        let pin = cell.pins.iter().find(|p| p.name == pin).unwrap();
        assert_eq!(pin.ports.len(), 1);
        assert_eq!(pin.ports[0].layers.len(), 1);
        assert_eq!(pin.ports[0].layers[0].layer_name, "Metal1");
        pin.ports[0].layers[0].geometries.clone()
    }

    fn obstruction_rects(cell: &LefMacro, layer: &str) -> Vec<LefGeometry> {
        let found: Vec<_> = cell.obs.iter().filter(|l| l.layer_name == layer).collect();
        assert!(found.len() <= 1);
        found
            .first()
            .map(|l| l.geometries.clone())
            .unwrap_or_default()
    }

    fn pin_block<'a>(text: &'a str, pin: &str) -> &'a str {
        let start = text.find(&format!("  PIN {pin}\n")).unwrap();
        let end = text.find(&format!("  END {pin}\n")).unwrap();
        &text[start..end]
    }

    #[test]
    fn macro_header_and_pins() {
        let text = lef_text(&sample()).unwrap();
        assert!(text.starts_with("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"));
        assert!(!text.contains("UNITS"));
        for line in [
            "MACRO gec_sample_1\n",
            "  CLASS CORE ;\n",
            "  ORIGIN 0 0 ;\n",
            "  FOREIGN gec_sample_1 0 0 ;\n",
            "  SIZE 1.44 BY 3.78 ;\n",
            "  SYMMETRY X Y ;\n",
            "  SITE CoreSite ;\n",
        ] {
            assert!(text.contains(line), "missing {line:?}");
        }
        assert!(text.ends_with("END gec_sample_1\n\nEND LIBRARY\n"));

        let vdd = pin_block(&text, "VDD");
        assert!(vdd.contains("DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n"));
        assert!(!vdd.contains("ANTENNA"));
        let vss = pin_block(&text, "VSS");
        assert!(vss.contains("DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n"));
        let a = pin_block(&text, "A");
        assert!(a.contains("DIRECTION INPUT ;\n    USE SIGNAL ;\n"));
        assert!(
            a.contains("    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;\n")
        );
        assert!(!a.contains("SHAPE"));
        let y = pin_block(&text, "Y");
        assert!(y.contains("DIRECTION OUTPUT ;\n    USE SIGNAL ;\n"));
        assert!(y.contains("    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;\n"));
        assert!(!y.contains("ANTENNAGATEAREA"));
        assert!(y.contains(
            "        RECT 0.855 0.61 1.085 1.7 ;\n        RECT 0.855 1.7 1.085 3.175 ;\n"
        ));
        assert!(vss.contains("        RECT 0 -0.22 1.44 0.22 ;\n"));

        let order: Vec<usize> = [
            "  PIN VDD\n",
            "  PIN A\n",
            "  PIN Y\n",
            "  PIN VSS\n",
            "  OBS\n",
        ]
        .iter()
        .map(|key| text.find(key).unwrap())
        .collect();
        assert!(order.windows(2).all(|pair| pair[0] < pair[1]));
    }

    #[test]
    fn shapes_split_between_ports_and_obstructions() {
        let scratch = Scratch::new("lef_split");
        let cell = parsed(&sample(), &scratch);
        assert_eq!(cell.name, "gec_sample_1");
        assert_eq!(cell.site.as_deref(), Some("CoreSite"));
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["VDD", "A", "Y", "VSS"]);

        assert_eq!(
            port_rects(&cell, "VDD"),
            [
                lef_rect(Rect::new(0, 3560, 1440, 4000)),
                lef_rect(Rect::new(330, 2235, 590, 4000))
            ]
        );
        assert_eq!(
            port_rects(&cell, "VSS"),
            [lef_rect(Rect::new(0, -220, 1440, 220))]
        );
        assert_eq!(
            port_rects(&cell, "A"),
            [lef_rect(Rect::new(310, 1520, 625, 1850))]
        );
        assert_eq!(
            port_rects(&cell, "Y"),
            [
                lef_rect(Rect::new(855, 610, 1085, 1700)),
                lef_rect(Rect::new(855, 1700, 1085, 3175)),
            ]
        );

        let layers: Vec<&str> = cell.obs.iter().map(|l| l.layer_name.as_str()).collect();
        assert_eq!(layers, ["Metal1", "Via1", "Metal2"]);
        // metal of a signal net off its pin rects is an obstruction
        assert_eq!(
            obstruction_rects(&cell, "Metal1"),
            [
                lef_rect(Rect::new(1085, 2400, 1300, 2600)),
                lef_rect(Rect::new(160, 2400, 260, 3300))
            ]
        );
        assert_eq!(
            obstruction_rects(&cell, "Via1"),
            [lef_rect(Rect::new(115, 2805, 305, 2995))]
        );
        assert_eq!(
            obstruction_rects(&cell, "Metal2"),
            [lef_rect(Rect::new(100, 2700, 320, 3600))]
        );
    }

    #[test]
    fn metal2_of_a_pin_net_is_an_obstruction() {
        let scratch = Scratch::new("lef_metal2_pin_net");
        let mut drawn = sample();
        let strap = Rect::new(900, 400, 1100, 3400);
        drawn.shapes.push(Shape {
            layer: "Metal2.drawing".into(),
            rect: strap,
            net: "Y".into(),
        });
        drawn.shapes.push(Shape {
            layer: "Metal1.pin".into(),
            rect: strap,
            net: "Y".into(),
        });
        let cell = parsed(&drawn, &scratch);
        assert!(obstruction_rects(&cell, "Metal2").contains(&lef_rect(strap)));
        assert_eq!(port_rects(&cell, "Y").len(), 2);
        assert!(!obstruction_rects(&cell, "Metal1").contains(&lef_rect(strap)));
    }

    #[test]
    fn no_obstructions_leaves_out_obs() {
        let mut cell = sample();
        cell.shapes.retain(|s| s.net != "n1" && s.rect != Rect::new(1085, 2400, 1300, 2600));
        let text = lef_text(&cell).unwrap();
        assert!(!text.contains("OBS"));
    }

    #[test]
    fn two_writes_are_identical() {
        let scratch = Scratch::new("lef_identical");
        let first = scratch.path("first.lef");
        let second = scratch.path("second.lef");
        write_lef(&sample(), &first).unwrap();
        write_lef(&sample(), &second).unwrap();
        assert_eq!(
            std::fs::read(&first).unwrap(),
            std::fs::read(&second).unwrap()
        );
    }

    #[test]
    fn missing_folder_fails() {
        let scratch = Scratch::new("lef_missing_folder");
        let path = scratch.path("absent").join("cell.lef");
        assert!(write_lef(&sample(), &path).is_err());
        assert!(!path.exists());
    }

    #[test]
    fn microns_are_trimmed() {
        let cases = [
            (0, "0"),
            (1, "0.001"),
            (10, "0.01"),
            (855, "0.855"),
            (1000, "1"),
            (1440, "1.44"),
            (3780, "3.78"),
            (-1, "-0.001"),
            (-220, "-0.22"),
            (-1000, "-1"),
        ];
        for (nm, expected) in cases {
            assert_eq!(microns(nm), expected, "{nm} nm");
        }
    }

    #[test]
    fn antenna_areas_are_checked() {
        assert_eq!(area_text(0.2418).unwrap(), "0.2418");
        assert_eq!(area_text(2.0).unwrap(), "2");
        assert_eq!(area_text(1e-6).unwrap(), "0.000001");
        for bad in [0.0, -0.2418, 4e-7, f64::NAN, f64::INFINITY] {
            assert!(area_text(bad).is_err(), "{bad}");
        }
        let mut cell = sample();
        cell.pins[1].antenna_gate_um2 = Some(-1.0);
        assert!(lef_text(&cell).is_err());
    }

    #[test]
    fn garbled_cells_fail() {
        let mut twice = sample();
        twice.pins[2].name = "A".into();
        let mut bare = sample();
        bare.pins[2].rects.clear();
        let mut flat = sample();
        flat.pins[1].rects[0].x1 = flat.pins[1].rects[0].x0;
        let mut inverted = sample();
        inverted.shapes[8].rect = Rect {
            x0: 260,
            y0: 2400,
            x1: 160,
            y1: 3300,
        };
        let mut spaced = sample();
        spaced.name = "gec sample".into();
        let mut unnamed = sample();
        unnamed.pins[0].name.clear();
        let mut no_site = sample();
        no_site.site.clear();
        let mut no_width = sample();
        no_width.width = 0;
        let mut no_purpose = sample();
        no_purpose.shapes[1].layer = "Metal1".into();
        let mut empty_purpose = sample();
        empty_purpose.shapes[1].layer = "Metal1.".into();
        for (what, cell) in [
            ("duplicate pin", twice),
            ("pin without rects", bare),
            ("flat rect", flat),
            ("inverted rect", inverted),
            ("space in name", spaced),
            ("empty pin name", unnamed),
            ("empty site", no_site),
            ("zero width", no_width),
            ("layer without purpose", no_purpose),
            ("empty purpose", empty_purpose),
        ] {
            assert!(lef_text(&cell).is_err(), "{what}");
        }
    }
}
