use crate::geom::Rect;
use crate::layout::Cell;
use crate::pdk::{rules, Layer};
use crate::units::Nm;

/// Poly from the end of the body to the outer edge of the head.
pub const HEAD: Nm = Nm::nm(430);
/// Contact bar, as an offset from the body end.
pub const CONT_NEAR: Nm = Nm::nm(200);
pub const CONT_FAR: Nm = Nm::nm(360);
/// Metal1 pad over the head, beyond the body end.
pub const PAD_NEAR: Nm = Nm::nm(130);
/// Metal1 pad inset from the finger's sides.
pub const PAD_INSET: Nm = Nm::nm(20);
/// Implants beyond the poly.
pub const IMPLANT_MARGIN: Nm = Nm::nm(200);

/// Which head of a finger.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum End {
    Bottom,
    Top,
}

/// One rppd finger with its body from y = 0 to y = length and its left edge
/// at x; the heads are contacted, and each gets a Metal1 pad that reaches
/// `reach` beyond the body end on its own side.
pub fn finger(cell: &mut Cell, x: Nm, width: Nm, length: Nm, nets: (&str, &str), reach: (Nm, Nm)) {
    cell.add(
        Layer::GatPoly,
        Rect::new(x, -HEAD, x + width, length + HEAD),
    );
    cell.add(Layer::PolyRes, Rect::new(x, Nm::ZERO, x + width, length));
    let bar_left = x + rules::POLY_ENCLOSE_CONT;
    let bar_right = x + width - rules::POLY_ENCLOSE_CONT;
    cell.add(
        Layer::Cont,
        Rect::new(bar_left, -CONT_FAR, bar_right, -CONT_NEAR),
    );
    cell.add(
        Layer::Cont,
        Rect::new(bar_left, length + CONT_NEAR, bar_right, length + CONT_FAR),
    );
    let (bottom_net, top_net) = nets;
    let (bottom_reach, top_reach) = reach;
    cell.add_net(
        Layer::Metal1,
        Rect::new(
            x + PAD_INSET,
            -bottom_reach,
            x + width - PAD_INSET,
            -PAD_NEAR,
        ),
        bottom_net,
    );
    cell.add_net(
        Layer::Metal1,
        Rect::new(
            x + PAD_INSET,
            length + PAD_NEAR,
            x + width - PAD_INSET,
            length + top_reach,
        ),
        top_net,
    );
}

/// Implants and markers shared by a row of fingers from x = left to right.
pub fn row_implants(cell: &mut Cell, left: Nm, right: Nm, length: Nm) {
    let margin = IMPLANT_MARGIN;
    cell.add(
        Layer::SalBlock,
        Rect::new(left - margin, Nm::ZERO, right + margin, length),
    );
    let implant = Rect::new(
        left - margin,
        -HEAD - margin,
        right + margin,
        length + HEAD + margin,
    );
    cell.add(Layer::PSd, implant);
    cell.add(Layer::ExtBlock, implant);
}
