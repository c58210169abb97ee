//! Drawing rules of the SG13G2 Layout Rules that the generators use.
use crate::units::Nm;

// activ (5.5)
pub const ACTIV_MIN_WIDTH: Nm = Nm::nm(150);
pub const ACTIV_SPACE: Nm = Nm::nm(210);

// gatpoly (5.8)
pub const GATE_MIN_LENGTH: Nm = Nm::nm(130);
pub const POLY_SPACE: Nm = Nm::nm(180);

// psd (5.10)
pub const PSD_ENCLOSE_ACTIV_PWELL: Nm = Nm::nm(30);
pub const PSD_MIN_WIDTH: Nm = Nm::nm(310);

// extblock (5.12)
pub const EXTBLOCK_SPACE_PSD: Nm = Nm::nm(310);

// salblock (5.13)
pub const SALBLOCK_MIN_WIDTH: Nm = Nm::nm(420);
pub const SALBLOCK_EXTENSION: Nm = Nm::nm(200);
pub const SALBLOCK_SPACE_UNRELATED: Nm = Nm::nm(200);

// cont (5.14)
pub const CONT_SIZE: Nm = Nm::nm(160);
pub const CONT_SPACE: Nm = Nm::nm(180);
pub const ACTIV_ENCLOSE_CONT: Nm = Nm::nm(70);
pub const POLY_ENCLOSE_CONT: Nm = Nm::nm(70);
pub const PSD_OVERLAP_CONT: Nm = Nm::nm(90);

// metal1 (5.16)
pub const METAL1_MIN_WIDTH: Nm = Nm::nm(160);
pub const METAL1_SPACE: Nm = Nm::nm(180);
pub const METAL1_WIDE_SPACE: Nm = Nm::nm(220);
pub const METAL1_ENDCAP_CONT: Nm = Nm::nm(50);

// via1 (5.19)
pub const VIA1_SIZE: Nm = Nm::nm(190);
pub const VIA1_SPACE: Nm = Nm::nm(220);
pub const METAL1_ENDCAP_VIA1: Nm = Nm::nm(50);

// metal2 (5.17)
pub const METAL2_MIN_WIDTH: Nm = Nm::nm(200);
pub const METAL2_SPACE: Nm = Nm::nm(210);
pub const METAL2_WIDE_SPACE: Nm = Nm::nm(240);
pub const METAL2_ENDCAP_VIA1: Nm = Nm::nm(50);

// rppd (6.3)
pub const RPPD_MIN_WIDTH: Nm = Nm::nm(500);
pub const RPPD_PSD_ENCLOSURE: Nm = Nm::nm(180);
pub const RPPD_SALBLOCK_TO_CONT: Nm = Nm::nm(200);
pub const RPPD_EXTBLOCK_ENCLOSURE: Nm = Nm::nm(180);
pub const RPPD_MIN_LENGTH: Nm = Nm::nm(500);
