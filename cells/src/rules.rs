// ------------------------------------------------------------------------------
// rules.rs   SKY130 rule values of the row cells
// ------------------------------------------------------------------------------

// Lengths in nm and areas in nm2, as the kit's Magic technology (sky130A, its drc
// section and its DRC output style) and the kit's KLayout DRC deck give them for
// thick-oxide (MV) layout. The rule's name follows each value.

// Grid
pub use geometry::shape::GRID;                         // x.1b

// Wells and the HV marker
pub const NWELL_WIDTH: i64                   = 840;    // nwell.1
pub const HV_NWELL_SPACE: i64                = 2000;   // nwell.8
pub const HVI_WIDTH: i64                     = 600;    // hvi.1
pub const NWELL_ENCLOSE_MVPDIFF: i64         = 330;    // diff/tap.17
pub const NWELL_ENCLOSE_MVNTAP: i64          = 330;    // diff/tap.19
pub const MVNDIFF_TO_NWELL: i64              = 340;    // diff/tap.9
pub const PTAP_TO_NWELL: i64                 = 130;    // diff/tap.11

// Diffusion and taps
pub const MV_TRANSISTOR_WIDTH: i64           = 420;    // diff/tap.2
pub const MVTAP_WIDTH: i64                   = 150;    // diff/tap.1
pub const MVDIFF_SPACE: i64                  = 300;    // diff/tap.15a
pub const MVDIFF_TO_MVTAP: i64               = 270;    // diff/tap.3
pub const MVNDIFF_TO_MVPTAP: i64             = 370;    // diff/tap.15b
pub const NWELL_DIFF_TO_PTAP: i64            = 760;    // diff/tap.20
pub const TAP_AREA: i64                      = 70_110; // nsd.10b, psd.10b

// Implants
pub const IMPLANT_WIDTH: i64                 = 380;    // nsdm.2, psdm.2
pub const IMPLANT_ENCLOSE_DIFF: i64          = 125;    // nsd.5a, psd.5a
pub const HVNTM_WIDTH: i64                   = 700;    // hvntm.1
pub const HVNTM_SPACE: i64                   = 700;    // hvntm.2
pub const HVNTM_ENCLOSE_MVNDIFF: i64         = 185;    // hvntm.3
pub const HVNTM_TO_MVPTAP: i64               = 185;    // from Magic's DRC style

// Poly
pub const POLY_SPACE: i64                    = 210;    // poly.2
pub const POLY_TO_DIFF: i64                  = 75;     // poly.4
pub const POLY_TO_TAP: i64                   = 55;     // poly.5
pub const DIFF_EXTEND_GATE: i64              = 250;    // poly.7
pub const POLY_EXTEND_GATE: i64              = 130;    // poly.8
pub const MV_GATE_LENGTH: i64                = 500;    // poly.13

// Local interconnect contact
pub use geometry::layer::LICON_SIZE;                   // licon.1
pub const LICON_SPACE: i64                   = 170;    // licon.2
pub const DIFF_ENCLOSE_LICON: i64            = 40;     // licon.5a
pub const DIFF_ENCLOSE_LICON_ONE_WAY: i64    = 60;     // licon.5c
pub const TAP_ENCLOSE_LICON_ONE_WAY: i64     = 120;    // licon.7
pub const POLY_ENCLOSE_LICON: i64            = 50;     // licon.8
pub const POLY_ENCLOSE_LICON_ONE_WAY: i64    = 80;     // licon.8a
pub const DIFF_LICON_TO_GATE: i64            = 55;     // licon.11
pub const POLY_LICON_TO_DIFF: i64            = 190;    // licon.14
pub const POLY_LICON_TO_PSDM: i64            = 110;    // licon.9, coded in neither kit deck
pub const POLY_LICON_TO_PDIFF: i64           = 235;    // licon.9 + psdm.5a
pub const NPC_ENCLOSE_POLY_LICON: i64        = 100;    // Magic's NPC growth
pub const NPC_WIDTH: i64                     = 270;    // npc.1

// Local interconnect
pub const LI_WIDTH: i64                      = 170;    // li.1
pub const LI_SPACE: i64                      = 170;    // li.3
pub const LI_ENCLOSE_LICON_ONE_WAY: i64      = 80;     // li.5
pub const LI_AREA: i64                       = 56_100; // li.6

// Metal 1 and its contact
pub use geometry::layer::MCON_SIZE;                    // ct.1
pub const MCON_SPACE: i64                    = 190;    // ct.2
pub const MET1_ENCLOSE_MCON: i64             = 30;     // m1.4
pub const MET1_ENCLOSE_MCON_ONE_WAY: i64     = 60;     // m1.5
pub const MET1_WIDTH: i64                    = 140;    // m1.1
pub const MET1_SPACE: i64                    = 140;    // m1.2
pub const MET1_AREA: i64                     = 83_000; // m1.6

// Latch-up
pub const LATCH_UP_DISTANCE: i64             = 15_000; // LU.2, LU.3
