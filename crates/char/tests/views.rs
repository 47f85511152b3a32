use char::verilog::{parse, Group};

fn library(corner: &str) -> Group {
    let path = format!("{}/../../lib/gec_{corner}.lib", env!("CARGO_MANIFEST_DIR"));
    parse(&std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"))).unwrap()
}

fn table(library: &Group, cell: &str, pin: &str, related: &str, group: &str, kind: &str) -> Vec<f64> {
    let cell = library.all("cell").find(|found| found.names[0] == cell).unwrap();
    let pin = cell.all("pin").find(|found| found.names[0] == pin).unwrap();
    let owner = pin.all(group).find(|found| found.get("related_pin") == Some(related)).unwrap();
    let found = owner.all(kind).next().unwrap_or_else(|| panic!("no {kind}"));
    let rows = &found.attributes.iter().find(|(name, _)| name == "values").unwrap().1;
    rows.iter().flat_map(|row| row.split(',').map(|value| value.trim().parse::<f64>().unwrap())).collect()
}

// The arcs check of signoff never reaches the PUF bit's reset arc to QN, which is characterised
// from the other decided state, nor the bit's energy. The cell is drawn as mirror images, so the
// arc to Q, which signoff does simulate, must agree with it entry by entry.
#[test]
fn puf_bit_reset_to_qn_mirrors_reset_to_q() {
    for corner in ["typ_1p20V_25C", "slow_1p08V_125C"] {
        let library = library(corner);
        for (group, kind, within) in [("timing", "cell_rise", 0.05), ("timing", "rise_transition", 0.05), ("internal_power", "rise_power", 0.10)] {
            let q = table(&library, "gec_puf_bit_1", "Q", "R", group, kind);
            let qn = table(&library, "gec_puf_bit_1", "QN", "R", group, kind);
            assert_eq!(q.len(), 25);
            for (a, b) in q.iter().zip(&qn) {
                assert!((a - b).abs() <= within * a.abs().max(b.abs()), "{corner} {kind}: Q {a} against QN {b}");
            }
        }
    }
}
