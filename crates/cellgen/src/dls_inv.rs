//! dls_inv_1: the DLS inverter on seven sites.
//!
//! The four devices sit on split diffusions. The footer and the pull-up share the
//! n-well half, the pull-down and the header the p-well half. The footer is turned,
//! its gate running along the row, so that its width is not limited by the height of
//! the hvtp notch. p_ftr, Y and n_hdr each run as one li1 line from top to bottom, VGND
//! climbs the left edge to the footer's upper contact, and no two li1 nets cross. Y
//! reaches the footer gate over the top of the upper islands and the header gate from
//! its left.

use geom::{Cell, Coord, Rect, Region};

use crate::device::{check_drawable, stack_gates, stack_span, Device, GateSizes, SizeError};
use crate::tech::Tech;
use crate::template::{diagonal_clearance, li1_track_columns, met1_track_below, RowCell};

pub const DEFAULT_SIZES: GateSizes = GateSizes {
    header: Device::new(430, 150),
    pull_up: Device::new(500, 150),
    pull_down: Device::PULL_DOWN,
    footer: Device::FOOTER,
};

// lower edge of the pull-up island; keeps the A poly contact 0.235 um clear
const TOP_DIFF_Y: Coord = 1560;
// lower edge of the pull-down island
const PULL_DOWN_Y: Coord = 370;
// upper of the two met1 tracks that the A pin spans
const A_TRACK_Y: Coord = 1190;
// largest devices that this arrangement holds
const MAX_PULL_UP_WIDTH: Coord = 500;
// The A contact sits just above the widest pull-down. At 0.54 um its li1 ends li.3 below an
// mcon of the Y jog on the track above A_TRACK_Y, where OpenROAD takes a Y access point.
const MAX_PULL_DOWN_WIDTH: Coord = 540;
const MAX_HEADER_WIDTH: Coord = 430;
const MAX_FOOTER_WIDTH: Coord = 820;
const MAX_FOOTER_LENGTH: Coord = 230;

fn check(sizes: &GateSizes, tech: &Tech) -> Result<(), SizeError> {
    for (name, device) in sizes.named() {
        check_drawable(name, device, tech)?;
    }
    if sizes.pull_up.width > MAX_PULL_UP_WIDTH {
        return Err(SizeError(
            "pull-up wider than 0.5 um leaves no room for the Y poly contact".into(),
        ));
    }
    if sizes.footer.width > MAX_FOOTER_WIDTH {
        return Err(SizeError("footer wider than 0.82 um reaches the A poly contact".into()));
    }
    if sizes.footer.length > MAX_FOOTER_LENGTH {
        return Err(SizeError(
            "footer longer than 0.23 um leaves no room for the Y poly above it".into(),
        ));
    }
    if sizes.pull_down.width > MAX_PULL_DOWN_WIDTH {
        return Err(SizeError(
            "pull-down wider than 0.54 um reaches the A poly contact".into(),
        ));
    }
    if sizes.header.width > MAX_HEADER_WIDTH || sizes.header.length != tech.rule("poly.1a") {
        return Err(SizeError("this layout holds a header of at most 0.43/0.15 um".into()));
    }
    Ok(())
}

pub fn generate(tech: &Tech, name: &str, sizes: &GateSizes) -> Result<Cell, SizeError> {
    check(sizes, tech)?;
    let half = tech.rule("licon.1") / 2;
    let to_gate = half + tech.rule("licon.11");
    let end_cover = half + tech.rule("licon.5c");
    let li_cover = tech.rule("li.5");
    let li_space = tech.rule("li.3");
    let endcap = tech.rule("poly.8");
    let npc_cover = tech.rule("licon.15");
    let pitch = |device: Device| 2 * to_gate + device.length;

    // footer island, as low in the n-well as difftap.8 allows, with hvtp.1 of hvtp left of
    // its notch
    let hvtp_space = tech.rule("hvtp.4");
    let footer_x0 = tech.rule("hvtp.1") + hvtp_space;
    let footer_x1 = footer_x0 + sizes.footer.width;
    let footer_y0 = tech.logic.nwell_y.0 + tech.rule("difftap.8");
    let p_ftr_cy = footer_y0 + end_cover;
    let footer_gate_y0 = p_ftr_cy + to_gate;
    let footer_gate_y1 = footer_gate_y0 + sizes.footer.length;
    let footer_vgnd_cy = footer_gate_y1 + to_gate;
    let footer_y1 = footer_vgnd_cy + end_cover;

    // Y poly contact above the pull-up, relative to the pull-up's Y column
    let pull_up_y1 = TOP_DIFF_Y + sizes.pull_up.width;
    let top_contact_y1 = tech.row_height - tech.li1_rail_half - li_space;
    let top_contact_y0 = top_contact_y1 - 2 * half;
    let pad_side = tech.rule("licon.8a");
    let pad_end = tech.rule("licon.8");
    let rise = top_contact_y0 - pad_end - (pull_up_y1 + endcap);
    let pad_inset = to_gate - diagonal_clearance(tech.rule("poly.2"), rise, tech.grid);
    let top_contact_offset = pad_inset - pad_side - half;

    // contact columns by net; the footer's lower contact and the pull-down's left one share
    // the p_ftr column, and the pull-up keeps its island and Y poly contact clear of the footer
    let vgnd_column = footer_x0 - to_gate;
    let footer_column = vgnd_column + pitch(Device::SMALLEST);
    let upper_y_column = (footer_x1 + tech.rule("difftap.3") + end_cover)
        .max(footer_x1 + tech.rule("licon.9") + half - top_contact_offset);
    let header_column = upper_y_column + pitch(sizes.pull_up);
    let lower_y_column = footer_column + 2 * to_gate + stack_span(sizes.pull_down, tech);
    let inner_cover = half + tech.rule("licon.5a");

    // width: the header's lvtn keeps half its spacing from the right edge, with the Y
    // poly contact between header and pull-down, and the VPWR line clears the pull-up
    let lvtn_cover = tech.rule("lvtn.4b");
    let header_half = sizes.header.width / 2;
    let header_right = tech.rule("lvtn.2") / 2 + lvtn_cover + header_half;
    let contact_gap = tech.rule("licon.14") + 2 * half + tech.rule("licon.14");
    let header_min = lower_y_column + inner_cover + contact_gap + header_half;
    let vpwr_line = tech.li1_rail_half + tech.rule("li.1");
    let needed = (header_min + header_right).max(header_column + half + li_space + vpwr_line);
    let mut row = RowCell::fitting(tech, name, needed);
    let width = row.width;
    let centre = width - header_right;

    // upper islands; the footer's VGND contact sits at its left end, clear of the Y poly
    // contact
    row.add("diff", Rect::new(footer_x0, footer_y0, footer_x1, footer_y1));
    row.add(
        "diff",
        Rect::new(
            upper_y_column - end_cover,
            TOP_DIFF_Y,
            header_column + end_cover,
            pull_up_y1,
        ),
    );
    let footer_vgnd_x = footer_x0 + tech.rule("licon.5c") + half;
    let footer_vgnd = row.licon(tech, footer_vgnd_x, footer_vgnd_cy);
    row.diff_contact(tech, footer_column, p_ftr_cy);
    let pull_up_cy = TOP_DIFF_Y + sizes.pull_up.width / 2;
    for x in [upper_y_column, header_column] {
        row.diff_contact(tech, x, pull_up_cy);
    }

    // pull-down island
    let down_y1 = PULL_DOWN_Y + sizes.pull_down.width;
    let down_cy = PULL_DOWN_Y + sizes.pull_down.width / 2;
    row.add(
        "diff",
        Rect::new(
            footer_column - end_cover,
            PULL_DOWN_Y,
            lower_y_column + inner_cover,
            down_y1,
        ),
    );
    for x in [footer_column, lower_y_column] {
        row.diff_contact(tech, x, down_cy);
    }

    // header, drawn with its gate horizontal so that lvtn stays clear of both rails
    let rail_clear = tech.li1_rail_half + li_space;
    let drain_y0 = rail_clear;
    let drain_y1 = drain_y0 + 2 * half;
    let gate_y0 = drain_y1 + tech.rule("licon.11");
    let gate_y1 = gate_y0 + sizes.header.length;
    let source_y0 = gate_y1 + tech.rule("licon.11");
    let source_y1 = source_y0 + 2 * half;
    let header_x0 = centre - header_half;
    let header_x1 = centre + header_half;
    let header_diff = Rect::new(
        header_x0,
        drain_y0 - tech.rule("licon.5a"),
        header_x1,
        source_y1 + tech.rule("licon.5a"),
    );
    row.add("diff", header_diff);
    let header_gate = Rect::new(header_x0, gate_y0, header_x1, gate_y1);
    row.add("lvtn", header_gate.sized(lvtn_cover, lvtn_cover));
    row.nsdm = row.nsdm.union(&Region::from_rect(
        header_diff.sized(tech.rule("nsd.5a"), tech.rule("nsd.5a")),
    ));
    row.licon(tech, centre, (drain_y0 + drain_y1) / 2);
    row.licon(tech, centre, (source_y0 + source_y1) / 2);

    // footer gate, hvtp notch open towards the middle of the row
    row.footer_notch(tech, footer_x0, footer_x1, footer_gate_y1);

    // Y poly contact above the upper islands, clear of the pull-up endcap
    let pull_up_gate_x0 = upper_y_column + to_gate;
    let pull_up_gate_x1 = pull_up_gate_x0 + sizes.pull_up.length;
    let top_contact_x = upper_y_column + top_contact_offset;
    let top_contact = row.licon(tech, top_contact_x, (top_contact_y0 + top_contact_y1) / 2);
    let top_pad = Rect::new(
        top_contact.x0 - pad_side,
        top_contact.y0 - pad_end,
        top_contact.x1 + pad_side,
        top_contact.y1 + pad_end,
    );
    row.add("poly", top_pad);
    row.add("npc", top_contact.sized(npc_cover, npc_cover));

    // footer gate poly: out to the left of the island, up past its top and over to the pad
    let riser_x1 = footer_x0 - tech.rule("poly.4");
    let riser_x0 = riser_x1 - tech.rule("poly.1a");
    let bar_y0 = top_pad.y0.max(footer_y1 + tech.rule("poly.4"));
    row.add(
        "poly",
        Rect::new(riser_x0, footer_gate_y0, footer_x1 + endcap, footer_gate_y1),
    );
    row.add("poly", Rect::new(riser_x0, footer_gate_y0, riser_x1, top_pad.y1));
    row.add("poly", Rect::new(riser_x0, bar_y0, top_pad.x1, top_pad.y1));
    row.add(
        "li1",
        Rect::new(
            top_contact.x0 - li_cover,
            top_contact.y0,
            top_contact.x1 + li_cover,
            top_contact.y1,
        ),
    );
    row.add(
        "li1",
        Rect::new(upper_y_column - half, pull_up_cy, upper_y_column + half, top_contact.y1),
    );

    // Y poly contact left of the header. It sits below the middle of the header gate, so
    // that its li1 clears an mcon on the track below A_TRACK_Y and A gets a second landing.
    let low_track_y = A_TRACK_Y - tech.tracks("met1").y_pitch;
    let a_li_y0 = low_track_y - tech.rule("ct.1") / 2;
    let mid_contact_x = lower_y_column + inner_cover + tech.rule("licon.14") + half;
    let mid_contact_y = a_li_y0 - li_space - half;
    let (mid_contact, mid_pad) = row.poly_contact(tech, mid_contact_x, mid_contact_y, pad_end, pad_side);
    row.add("poly", Rect::new(mid_pad.x0, gate_y0, header_x1 + endcap, gate_y1));
    row.add(
        "li1",
        Rect::new(
            lower_y_column - half,
            mid_contact.y0,
            mid_contact.x1 + li_cover,
            mid_contact.y1,
        ),
    );

    // A: poly bar joining both A gates, with its contact between the Y and n_hdr lines and
    // clear of the widest pull-down; its li1 spans two met1 tracks
    let a_li_x0 = lower_y_column + half + li_space;
    let a_contact_x = a_li_x0 + li_cover + half;
    let a_contact_y = PULL_DOWN_Y + MAX_PULL_DOWN_WIDTH + tech.rule("licon.14") + half;
    let a_contact = row.licon(tech, a_contact_x, a_contact_y);
    let a_li = Rect::new(
        a_li_x0,
        a_li_y0,
        a_contact.x1 + li_cover,
        a_contact.y1.max(A_TRACK_Y + half),
    );
    row.add("li1", a_li);
    row.label("A", a_contact_x, A_TRACK_Y);
    row.add("npc", a_contact.sized(npc_cover, npc_cover));
    let pull_down_gate_x0 = footer_column + to_gate;
    let bar = Rect::new(
        pull_down_gate_x0,
        a_contact.y0 - pad_end,
        a_li.x1.max(pull_up_gate_x1),
        a_contact.y1 + pad_end,
    );
    row.add("poly", bar);
    for gate in stack_gates(sizes.pull_down, tech, pull_down_gate_x0, PULL_DOWN_Y - endcap, bar.y1) {
        row.add("poly", gate);
    }
    row.add(
        "poly",
        Rect::new(pull_up_gate_x0, bar.y0, pull_up_gate_x1, pull_up_y1 + endcap),
    );

    // li1 lines between the halves
    let jog_y0 = a_li.y1 + li_space;
    let jog_y1 = jog_y0 + tech.rule("li.1");
    row.add(
        "li1",
        Rect::new(vgnd_column - half, 0, vgnd_column + half, footer_vgnd.y1),
    );
    row.add(
        "li1",
        Rect::new(
            vgnd_column - half,
            footer_vgnd.y0,
            footer_vgnd.x1 + li_cover,
            footer_vgnd.y1,
        ),
    );
    row.add(
        "li1",
        Rect::new(footer_column - half, down_cy, footer_column + half, p_ftr_cy),
    );
    row.add(
        "li1",
        Rect::new(lower_y_column - half, down_cy, lower_y_column + half, jog_y1),
    );
    row.add(
        "li1",
        Rect::new(lower_y_column - half, jog_y0, upper_y_column + half, jog_y1),
    );
    row.add(
        "li1",
        Rect::new(upper_y_column - half, jog_y0, upper_y_column + half, pull_up_cy),
    );
    row.add(
        "li1",
        Rect::new(header_column - half, jog_y0, header_column + half, pull_up_cy),
    );
    row.add("li1", Rect::new(header_column - half, jog_y0, centre + half, jog_y1));
    row.add(
        "li1",
        Rect::new(centre - half, source_y0 - li_cover, centre + half, jog_y1),
    );
    row.label("Y", lower_y_column, A_TRACK_Y);

    // Y landings on the li1 track columns: the upper line widened onto the column left of
    // it, and a pad along the top contact on the met1 track below it
    let via_half = tech.rule("ct.1") / 2;
    let upper_track = *li1_track_columns(tech, 0, upper_y_column).last().unwrap();
    row.add(
        "li1",
        Rect::new(upper_track - via_half, jog_y0, upper_y_column + half, top_contact.y1),
    );
    let pad_track_y = met1_track_below(tech, top_contact.y1 - via_half);
    let vgnd_reach = footer_vgnd.x1 + li_cover + li_space + via_half;
    let vpwr_reach = width - tech.li1_rail_half - tech.rule("li.1") - li_space - via_half;
    let n_hdr_reach = header_column - half - li_space - via_half;
    let columns = li1_track_columns(tech, vgnd_reach, vpwr_reach.min(n_hdr_reach));
    row.add(
        "li1",
        Rect::new(
            columns[0] - via_half,
            pad_track_y - via_half,
            columns[columns.len() - 1] + via_half,
            top_contact.y1,
        ),
    );

    // VPWR up the right edge, clear of the neighbours' rails
    row.header_drain_to_vpwr(tech, centre, (drain_y0, drain_y1), width - tech.li1_rail_half);

    Ok(row.finish(tech))
}
