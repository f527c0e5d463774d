use crate::geometry::Nm;

pub const KIT: &str = "sky130";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Rpm,
    PolyRes,
    PnpId,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
            Layer::Rpm => (86, 20),
            Layer::PolyRes => (66, 13),
            Layer::PnpId => (82, 44),
        }
    }

    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Li => "li1",
            Layer::Met1 => "met1",
            Layer::Met2 => "met2",
            Layer::Met3 => "met3",
            Layer::Met4 => "met4",
            _ => "",
        }
    }

    pub fn label(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    pub fn pin(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            Layer::Met3 => Some((70, 16)),
            Layer::Met4 => Some((71, 16)),
            _ => None,
        }
    }
}

// rules of the kit's periodic rule table, in nm, under their rule names
pub const DIFFTAP_3: Nm = 270;
pub const DIFFTAP_10: Nm = 180;
pub const DIFFTAP_11: Nm = 130;
pub const POLY_2: Nm = 210;
pub const POLY_7: Nm = 250;
pub const POLY_8: Nm = 130;
pub const LICON_1: Nm = 170;
pub const LICON_2: Nm = 170;
pub const LICON_5C: Nm = 60;
pub const LICON_7: Nm = 120;
pub const LICON_8A: Nm = 80;
pub const LICON_11: Nm = 55;
pub const LICON_14: Nm = 190;
pub const LICON_15: Nm = 100;
pub const NPC_4: Nm = 90;
pub const NSD_1: Nm = 380;
pub const NSD_5A: Nm = 125;
pub const NSD_5B: Nm = 125;
pub const PSD_1: Nm = 380;
pub const PSD_5A: Nm = 125;
pub const PSD_5B: Nm = 125;
pub const LI_1: Nm = 170;
pub const LI_3: Nm = 170;
pub const LI_5: Nm = 80;
pub const LI_6: i64 = 56_100;
pub const CT_1: Nm = 170;
pub const CT_2: Nm = 190;
pub const M1_2: Nm = 140;
pub const M1_4: Nm = 30;
pub const M1_5: Nm = 60;
pub const M1_7: i64 = 140_000;
pub const VIA_1A: Nm = 150;
pub const VIA_2: Nm = 170;
pub const VIA_4A: Nm = 55;
pub const VIA_5A: Nm = 85;
pub const M2_2: Nm = 140;
pub const M2_4: Nm = 55;
pub const M2_5: Nm = 85;
pub const VIA2_1A: Nm = 200;
pub const VIA2_4: Nm = 40;
pub const VIA2_4A: Nm = 85;
pub const M3_4: Nm = 65;
pub const M1_1: Nm = 140;
pub const M2_1: Nm = 140;
pub const VIA2_2: Nm = 200;

// the metals that a block's tracks are drawn on, with the rules of each: least width and
// spacing, then the cut to the metal above with its size, spacing and the larger enclosure
// that either metal asks of it
pub const ROUTING: [(&str, Layer, (Nm, Nm)); 3] = [
    ("met1", Layer::Met1, (M1_1, M1_2)),
    ("met2", Layer::Met2, (M2_1, M2_2)),
    ("met3", Layer::Met3, (M3_1, M3_2)),
];

pub fn least_width(layer: Layer) -> Nm {
    ROUTING
        .iter()
        .find(|(_, routed, _)| *routed == layer)
        .map_or(0, |(_, _, (width, _))| *width)
}

pub fn least_spacing(layer: Layer) -> Nm {
    ROUTING
        .iter()
        .find(|(_, routed, _)| *routed == layer)
        .map_or(0, |(_, _, (_, spacing))| *spacing)
}

// the cut between a metal and the one above it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Cut {
    pub layer: Layer,
    pub size: Nm,
    pub spacing: Nm,
    // enclosure by both metals on every side, and on two opposite sides
    pub around: Nm,
    pub ends: Nm,
}

pub fn cut_above(layer: Layer) -> Option<Cut> {
    match layer {
        Layer::Met1 => Some(Cut {
            layer: Layer::Via,
            size: VIA_1A,
            spacing: VIA_2,
            around: VIA_4A.max(M2_4),
            ends: VIA_5A.max(M2_5),
        }),
        Layer::Met2 => Some(Cut {
            layer: Layer::Via2,
            size: VIA2_1A,
            spacing: VIA2_2,
            around: VIA2_4.max(M3_4),
            ends: VIA2_4A.max(M3_4),
        }),
        _ => None,
    }
}

// n-well width, and the spacing of separate wells and across a hole in one
pub const NWELL_1: Nm = 840;
pub const NWELL_2A: Nm = 1_270;

// high-resistance poly heads, as the kit's device is drawn: a 0.19 by 2.0 um contact slot
// (licon.1b, licon.1c) from the end of the body, poly and li 0.08 um past it, and the p+
// implant, npc and rpm marker around the whole poly
pub const LICON_1B: Nm = 190;
pub const LICON_1C: Nm = 2_000;
pub const POLY_9: Nm = 480;
pub const RPM_1A: Nm = 1_270;
pub const RPM_2: Nm = 840;
pub const RPM_3: Nm = 200;
pub const RES_PSDM_ENCLOSURE: Nm = 110;
pub const RES_NPC_ENCLOSURE: Nm = 95;

// Magic's full rules hold its resistor body (xhrpoly) to 0.35 um each way, P+ poly.1a, and that
// body is 0.16 um shorter than the drawn one, as the l=l+0.16 of its extraction shows, so the
// least drawn length is 0.51 um and not the 0.5 um of the kit's device generator
pub const POLY_1A_P: Nm = 350;
pub const RES_EXTRACTION_TRIM: Nm = 160;
pub const RES_MIN_L: Nm = POLY_1A_P + RES_EXTRACTION_TRIM;

// mim capacitor and the metals around it
pub const CAPM_1: Nm = 1_000;
pub const CAPM_2A: Nm = 840;
pub const CAPM_2B: Nm = 1_200;
pub const CAPM_3: Nm = 140;
pub const CAPM_4: Nm = 140;
pub const CAPM_5: Nm = 140;
pub const CAPM_8: Nm = 100;
pub const CAPM_11: Nm = 500;
pub const VIA3_1: Nm = 200;
pub const VIA3_2: Nm = 200;
pub const VIA3_4: Nm = 60;
pub const VIA3_5: Nm = 90;
pub const M3_1: Nm = 300;
pub const M3_2: Nm = 300;
pub const M3_6: i64 = 240_000;
pub const M4_1: Nm = 300;
pub const M4_2: Nm = 300;
pub const M4_3: Nm = 65;
pub const M4_4A: i64 = 240_000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Mos,
    Resistor,
    Capacitor,
    Bipolar,
}

#[derive(Debug, PartialEq, Eq)]
pub struct Device {
    pub name: &'static str,
    pub model: &'static str,
    pub kind: Kind,
    pub min_w: Nm,
    pub min_l: Nm,
    // what sets min_l where the kit's generator does not
    pub min_l_source: Option<&'static str>,
    pub max_w: Nm,
    pub max_l: Nm,
    // the only widths the kit models, each with its own subcircuit; empty where any width is
    pub widths: &'static [(Nm, &'static str)],
}

// bounds of the kit's device generators, where the rules give no tighter one
pub const DEVICES: &[Device] = &[
    Device {
        name: "nfet_01v8",
        model: "sky130_fd_pr__nfet_01v8",
        kind: Kind::Mos,
        min_w: 420,
        min_l: 150,
        min_l_source: None,
        max_w: 1_000_000,
        max_l: 20_000,
        widths: &[],
    },
    Device {
        name: "res_high_po",
        model: "sky130_fd_pr__res_high_po",
        kind: Kind::Resistor,
        min_w: 350,
        min_l: RES_MIN_L,
        min_l_source: Some("the least body that passes P+ poly.1a in Magic's rules"),
        max_w: 5_730,
        max_l: 1_000_000,
        widths: &[
            (350, "sky130_fd_pr__res_high_po_0p35"),
            (690, "sky130_fd_pr__res_high_po_0p69"),
            (1_410, "sky130_fd_pr__res_high_po_1p41"),
            (2_850, "sky130_fd_pr__res_high_po_2p85"),
            (5_730, "sky130_fd_pr__res_high_po_5p73"),
        ],
    },
    Device {
        name: "cap_mim_m3_1",
        model: "sky130_fd_pr__cap_mim_m3_1",
        kind: Kind::Capacitor,
        min_w: 2_000,
        min_l: 2_000,
        min_l_source: None,
        max_w: 30_000,
        max_l: 30_000,
        widths: &[],
    },
    Device {
        name: "pnp_05v5",
        model: "sky130_fd_pr__pnp_05v5",
        kind: Kind::Bipolar,
        min_w: 680,
        min_l: 680,
        min_l_source: None,
        max_w: 3_400,
        max_l: 3_400,
        widths: &[
            (680, "sky130_fd_pr__pnp_05v5_W0p68L0p68"),
            (3_400, "sky130_fd_pr__pnp_05v5_W3p40L3p40"),
        ],
    },
];

impl Device {
    // the subcircuit of a drawn width
    pub fn model_at(&self, w: Nm) -> Option<&'static str> {
        if self.widths.is_empty() {
            return Some(self.model);
        }
        self.widths
            .iter()
            .find(|(width, _)| *width == w)
            .map(|(_, model)| *model)
    }
}

pub fn device(name: &str) -> Option<&'static Device> {
    DEVICES.iter().find(|device| device.name == name)
}

pub fn contact_size(layer: Layer) -> i64 {
    match layer {
        Layer::Licon => LICON_1,
        Layer::Via => VIA_1A,
        Layer::Via2 => VIA2_1A,
        Layer::Via3 => VIA3_1,
        _ => CT_1,
    }
}
