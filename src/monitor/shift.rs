// Threshold-shift sources

use crate::kit::{Device, Polarity, Subckt, polarity};

/// Global nodes that carry the shifts, in volts
pub const NODE_DVTP: &str = "zr_dvtp";
pub const NODE_DVTN: &str = "zr_dvtn";
/// Top-level sources that drive those nodes, changed with `alter`
pub const SOURCE_DVTP: &str = "vzr_dvtp";
pub const SOURCE_DVTN: &str = "vzr_dvtn";

/// How a derived cell's devices see the shifts
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Shift {
    None,
    /// Gate-series sources driven from the global shift nodes
    Global,
    /// Gate-series sources of fixed value, in volts
    Fixed { dvtp: f64, dvtn: f64 },
}

/// Build a derived cell: device multipliers per polarity and a gate-series source per device
pub fn derive(cell: &Subckt, name: &str, p_mult: usize, n_mult: usize, shift: Shift) -> String {
    let mut text = format!(".subckt {} {}\n", name, cell.ports.join(" "));
    for device in &cell.devices {
        let Some(kind) = polarity(&device.model) else {
            text.push_str(&device_line(device, &device.gate, 1));
            continue;
        };
        let mult = match kind {
            Polarity::P => p_mult,
            Polarity::N => n_mult,
        };
        let inner = format!("{}_g", device.name.to_lowercase());

        // Insert the source: pMOS gate = gate + dVtp, nMOS gate = gate - dVtn
        let gate = match (shift, kind) {
            (Shift::None, _) => device.gate.clone(),
            (Shift::Global, Polarity::P) => {
                text.push_str(&format!("E{} {inner} {} {NODE_DVTP} 0 1\n", device.name, device.gate));
                inner
            }
            (Shift::Global, Polarity::N) => {
                text.push_str(&format!("E{} {inner} {} 0 {NODE_DVTN} 1\n", device.name, device.gate));
                inner
            }
            (Shift::Fixed { dvtp, .. }, Polarity::P) => {
                text.push_str(&format!("V{} {inner} {} dc {dvtp:e}\n", device.name, device.gate));
                inner
            }
            (Shift::Fixed { dvtn, .. }, Polarity::N) => {
                text.push_str(&format!("V{} {inner} {} dc {:e}\n", device.name, device.gate, -dvtn));
                inner
            }
        };
        text.push_str(&device_line(device, &gate, mult));
    }
    text.push_str(".ends\n");
    text
}

fn device_line(device: &Device, gate: &str, mult: usize) -> String {
    let mut line = format!(
        "{} {} {} {} {} {} {}",
        device.name, device.drain, gate, device.source, device.bulk, device.model, device.params
    );
    if mult != 1 {
        line.push_str(&format!(" m={mult}"));
    }
    line.push('\n');
    line
}

/// Deck lines that declare and drive the shift nodes
pub fn shift_sources() -> String {
    format!(
        ".global {NODE_DVTP} {NODE_DVTN}\n{SOURCE_DVTP} {NODE_DVTP} 0 dc 0\n{SOURCE_DVTN} {NODE_DVTN} 0 dc 0\n"
    )
}

/// Alter commands that set a state's shifts
pub fn shift_alters(dvtp: f64, dvtn: f64) -> Vec<String> {
    vec![
        format!("alter {SOURCE_DVTP} dc = {dvtp:e}"),
        format!("alter {SOURCE_DVTN} dc = {dvtn:e}"),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter() -> Subckt {
        Subckt::find(
            ".subckt inv A KAPWR VGND VNB VPB VPWR Y\n\
             X0 Y A KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u\n\
             X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends\n",
            "inv",
        )
        .unwrap()
    }

    #[test]
    fn global_sources_have_the_right_sense() {
        let text = derive(&inverter(), "inv_p30", 30, 1, Shift::Global);
        assert!(text.contains("EX0 x0_g A zr_dvtp 0 1\n"), "{text}");
        assert!(text.contains("EX1 x1_g A 0 zr_dvtn 1\n"), "{text}");
        assert!(text.contains("X0 Y x0_g KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u m=30\n"));
        assert!(text.contains("X1 Y x1_g VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"));
    }

    #[test]
    fn fixed_sources_have_the_right_sense() {
        let text = derive(&inverter(), "inv_aged", 1, 1, Shift::Fixed { dvtp: 0.052, dvtn: 0.01 });
        assert!(text.contains("VX0 x0_g A dc 5.2e-2\n"), "{text}");
        assert!(text.contains("VX1 x1_g A dc -1e-2\n"), "{text}");
    }

    #[test]
    fn multipliers_go_on_device_lines_only() {
        let text = derive(&inverter(), "load", 20, 20, Shift::None);
        assert_eq!(text.matches("m=20").count(), 2);
        assert!(text.starts_with(".subckt load A KAPWR VGND VNB VPB VPWR Y\n"));
    }
}
