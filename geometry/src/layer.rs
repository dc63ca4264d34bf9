// ------------------------------------------------------------------------------
// layer.rs   SKY130 layers by the kit's names and GDS numbers
// ------------------------------------------------------------------------------

use crate::error::GeometryError;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds_layer: i16,
    pub gds_datatype: i16,
}

const fn layer(name: &'static str, gds_layer: i16, gds_datatype: i16) -> Layer {
    Layer { name, gds_layer, gds_datatype }
}

// Front end
pub const NWELL: Layer = layer("nwell", 64, 20);
pub const PWELL: Layer = layer("pwell", 64, 44);
pub const DIFF: Layer = layer("diff", 65, 20);
pub const TAP: Layer = layer("tap", 65, 44);
pub const POLY: Layer = layer("poly", 66, 20);
pub const LICON1: Layer = layer("licon1", 66, 44);
pub const NPC: Layer = layer("npc", 95, 20);
pub const NSDM: Layer = layer("nsdm", 93, 44);
pub const PSDM: Layer = layer("psdm", 94, 20);
pub const HVI: Layer = layer("hvi", 75, 20);
pub const HVNTM: Layer = layer("hvntm", 125, 20);

// Interconnect
pub const LI1: Layer = layer("li1", 67, 20);
pub const MCON: Layer = layer("mcon", 67, 44);
pub const MET1: Layer = layer("met1", 68, 20);
pub const VIA: Layer = layer("via", 68, 44);
pub const MET2: Layer = layer("met2", 69, 20);
pub const VIA2: Layer = layer("via2", 69, 44);
pub const MET3: Layer = layer("met3", 70, 20);
pub const VIA3: Layer = layer("via3", 70, 44);
pub const MET4: Layer = layer("met4", 71, 20);
pub const VIA4: Layer = layer("via4", 71, 44);
pub const MET5: Layer = layer("met5", 72, 20);

// Labels and pins
pub const NWELL_LABEL: Layer = layer("nwell.label", 64, 5);
pub const NWELL_PIN: Layer = layer("nwell.pin", 64, 16);
pub const PWELL_LABEL: Layer = layer("pwell.label", 64, 59);
pub const PWELL_PIN: Layer = layer("pwell.pin", 122, 16);
pub const LI1_LABEL: Layer = layer("li1.label", 67, 5);
pub const LI1_PIN: Layer = layer("li1.pin", 67, 16);
pub const MET1_LABEL: Layer = layer("met1.label", 68, 5);
pub const MET1_PIN: Layer = layer("met1.pin", 68, 16);
pub const MET2_LABEL: Layer = layer("met2.label", 69, 5);
pub const MET2_PIN: Layer = layer("met2.pin", 69, 16);
pub const MET3_LABEL: Layer = layer("met3.label", 70, 5);
pub const MET3_PIN: Layer = layer("met3.pin", 70, 16);
pub const MET4_LABEL: Layer = layer("met4.label", 71, 5);
pub const MET4_PIN: Layer = layer("met4.pin", 71, 16);

// Markers
pub const AREAID_SC: Layer = layer("areaid.sc", 81, 4);
pub const PR_BOUNDARY: Layer = layer("prBoundary", 235, 4);

// Contact and via cut sizes, nm
pub const LICON_SIZE: i64 = 170; // licon.1
pub const MCON_SIZE: i64  = 170; // ct.1
pub const VIA_SIZE: i64   = 150; // via.1a
pub const VIA2_SIZE: i64  = 200; // via2.1a

pub const ALL: &[Layer] = &[
    NWELL, PWELL, DIFF, TAP, POLY, LICON1, NPC, NSDM, PSDM, HVI, HVNTM, LI1, MCON, MET1, VIA, MET2, VIA2, MET3,
    VIA3, MET4, VIA4, MET5, NWELL_LABEL, NWELL_PIN, PWELL_LABEL, PWELL_PIN, LI1_LABEL, LI1_PIN,
    MET1_LABEL, MET1_PIN, MET2_LABEL, MET2_PIN, MET3_LABEL, MET3_PIN, MET4_LABEL, MET4_PIN, AREAID_SC,
    PR_BOUNDARY,
];

impl Layer {
    pub fn by_gds(gds_layer: i16, gds_datatype: i16) -> Result<Layer, GeometryError> {
        ALL.iter()
            .copied()
            .find(|found| found.gds_layer == gds_layer && found.gds_datatype == gds_datatype)
            .ok_or(GeometryError::Layer { layer: gds_layer, datatype: gds_datatype })
    }

    pub fn by_name(name: &str) -> Option<Layer> {
        ALL.iter().copied().find(|found| found.name == name)
    }

    // Label layer of a drawing layer
    pub fn label(&self) -> Option<Layer> {
        match self.name {
            "nwell" => Some(NWELL_LABEL),
            "li1" => Some(LI1_LABEL),
            "met1" => Some(MET1_LABEL),
            "met2" => Some(MET2_LABEL),
            "met3" => Some(MET3_LABEL),
            "met4" => Some(MET4_LABEL),
            _ => None,
        }
    }

    // Pin layer of a drawing layer
    pub fn pin(&self) -> Option<Layer> {
        match self.name {
            "nwell" => Some(NWELL_PIN),
            "li1" => Some(LI1_PIN),
            "met1" => Some(MET1_PIN),
            "met2" => Some(MET2_PIN),
            "met3" => Some(MET3_PIN),
            "met4" => Some(MET4_PIN),
            _ => None,
        }
    }

    // Name in the kit's technology LEF
    pub fn lef_name(&self) -> Option<&'static str> {
        match self.name {
            "li1" => Some("li1"),
            "met1" => Some("met1"),
            "met2" => Some("met2"),
            "met3" => Some("met3"),
            "met4" => Some("met4"),
            "met5" => Some("met5"),
            "mcon" => Some("mcon"),
            "via" => Some("via"),
            "via2" => Some("via2"),
            "via3" => Some("via3"),
            "via4" => Some("via4"),
            "nwell" => Some("nwell"),
            "pwell" => Some("pwell"),
            _ => None,
        }
    }
}
