use glade::block::delay::{Params, CELL, MAX_MAIN_WIDTH, MAX_NAME_LENGTH, MIN_MAIN_WIDTH};
use glade::error::{Cause, Field, ParamError};
use glade::units::Nm;

fn nm(value: i64) -> Nm {
    Nm::nm(value)
}

fn refused(wn: i64, wp: i64, wn_aux: i64, wp_aux: i64) -> ParamError {
    Params::new(CELL, nm(wn), nm(wp), nm(wn_aux), nm(wp_aux)).unwrap_err()
}

#[test]
fn limits_are_accepted() {
    for (wn, wp, wn_aux, wp_aux) in [
        (300, 300, 150, 150),
        (4800, 4800, 150, 150),
        (300, 600, 300, 600),
    ] {
        let result = Params::new(CELL, nm(wn), nm(wp), nm(wn_aux), nm(wp_aux));
        assert!(result.is_ok(), "{wn} {wp} {wn_aux} {wp_aux}: {result:?}");
    }
    let longest = "a".repeat(MAX_NAME_LENGTH);
    assert!(Params::new(&longest, nm(300), nm(600), nm(150), nm(300)).is_ok());
}

#[test]
fn main_widths_outside_the_limits() {
    for (wn, wp, field, value) in [(295, 600, Field::Wn, 295), (300, 295, Field::Wp, 295)] {
        let error = refused(wn, wp, 150, 150);
        assert_eq!(error.field, field);
        assert!(
            matches!(error.cause, Cause::BelowMinimum { value: v, minimum, .. }
                if v == nm(value) && minimum == MIN_MAIN_WIDTH),
            "{error:?}"
        );
    }
    for (wn, wp, field) in [(4805, 600, Field::Wn), (600, 4805, Field::Wp)] {
        let error = refused(wn, wp, 150, 150);
        assert_eq!(error.field, field);
        assert!(
            matches!(error.cause, Cause::AboveMaximum { value, maximum, .. }
                if value == nm(4805) && maximum == MAX_MAIN_WIDTH),
            "{error:?}"
        );
    }
    assert_eq!(refused(295, 4805, 150, 150).field, Field::Wn);
    assert_eq!(refused(4805, 295, 150, 150).field, Field::Wn);
}

#[test]
fn auxiliary_widths_outside_the_limits() {
    for (wn_aux, wp_aux, field) in [(145, 300, Field::WnAux), (150, 145, Field::WpAux)] {
        let error = refused(300, 600, wn_aux, wp_aux);
        assert_eq!(error.field, field);
        assert!(
            matches!(error.cause, Cause::BelowMinimum { value, minimum, .. }
                if value == nm(145) && minimum == nm(150)),
            "{error:?}"
        );
    }
    for (wn_aux, wp_aux, field, other, limit) in [
        (305, 300, Field::WnAux, Field::Wn, 300),
        (150, 605, Field::WpAux, Field::Wp, 600),
    ] {
        let error = refused(300, 600, wn_aux, wp_aux);
        assert_eq!(error.field, field);
        assert!(
            matches!(error.cause, Cause::WiderThan { other: o, limit: l, .. }
                if o == other && l == nm(limit)),
            "{error:?}"
        );
    }
}

#[test]
fn widths_with_no_finger_split() {
    let error = refused(1205, 1200, 300, 300);
    assert_eq!(error.field, Field::Wn);
    assert!(
        matches!(error.cause, Cause::NoFingerSplit { value, .. } if value == nm(1205)),
        "{error:?}"
    );
    let error = refused(1200, 1205, 300, 300);
    assert_eq!(error.field, Field::Wp);
    let error = refused(900, 2500, 150, 300);
    assert_eq!(error.field, Field::Wn);
    assert!(
        matches!(&error.cause, Cause::NoFingerSplit { value, why, .. }
            if *value == nm(900) && why.contains("no even count")),
        "{error:?}"
    );
}

#[test]
fn refused_names() {
    let too_long = "a".repeat(MAX_NAME_LENGTH + 1);
    for name in [
        "",
        "Delay",
        "1cell",
        "delay-cell",
        "delay cell",
        too_long.as_str(),
        "rppd",
        "sg13_lv_nmos",
    ] {
        let error = Params::new(name, nm(300), nm(600), nm(150), nm(300)).unwrap_err();
        assert_eq!(error.field, Field::Name, "{name}");
        assert!(matches!(error.cause, Cause::Wrong { .. }), "{error:?}");
    }
    let error = Params::new("Delay", nm(295), nm(600), nm(150), nm(300)).unwrap_err();
    assert_eq!(error.field, Field::Name);
}
