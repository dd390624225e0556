//! dls_nor2_1: the DLS two-input NOR.
//!
//! The footer sits over the left end of the pull-down island
//! (p_ftr | A | a_mid | A | Y | B | b_mid | B | p_ftr, each pull-down two gates in series)
//! with its gate lying along the row, and the series pull-ups sit over the header. Both A
//! and B run from the pull-downs to the pull-ups as poly steps. The two pull-downs share
//! their Y drain, which keeps the n+ junction on Y small, so that the pull-up still wins a
//! rising edge at ss under mismatch. The p_ftr ends are joined by an li1 bar under the
//! island, and Y leaves its contact at the top of the island upwards. A wider footer pushes
//! the pull-ups right and can widen the cell by a site.

use geom::{Cell, Coord, Rect, Region};

use crate::device::{check_drawable, stack_gates, stack_span, Device, GateSizes, SizeError};
use crate::tech::Tech;
use crate::template::{diagonal_clearance, li1_track_columns, met1_track_above, met1_track_below, RowCell};

pub const DEFAULT_SIZES: GateSizes = GateSizes {
    header: Device::new(650, 150),
    pull_up: Device::new(500, 150),
    pull_down: Device::PULL_DOWN,
    footer: Device::FOOTER,
};

// design review R5
const MAX_HEADER_WIDTH: Coord = 900;

fn check(sizes: &GateSizes, tech: &Tech) -> Result<(), SizeError> {
    for (name, device) in sizes.named() {
        check_drawable(name, device, tech)?;
    }
    if sizes.header.width > MAX_HEADER_WIDTH {
        return Err(SizeError("a header finger is at most 0.45 um wide".into()));
    }
    Ok(())
}

/// Refuses a size whose shapes would pass `limit`.
fn within(name: &str, reach: Coord, limit: Coord, what: &str) -> Result<(), SizeError> {
    if reach > limit {
        return Err(SizeError(format!("{name} too large: {what} by {} nm", reach - limit)));
    }
    Ok(())
}

pub fn generate(tech: &Tech, name: &str, sizes: &GateSizes) -> Result<Cell, SizeError> {
    check(sizes, tech)?;
    let half = tech.rule("licon.1") / 2;
    let to_gate = half + tech.rule("licon.11");
    let end_cover = half + tech.rule("licon.5c");
    let diff_cover = tech.rule("licon.5a");
    let li_cover = tech.rule("li.5");
    let li_space = tech.rule("li.3");
    let li_width = tech.rule("li.1");
    let endcap = tech.rule("poly.8");
    let poly_width = tech.rule("poly.1a");
    let poly_space = tech.rule("poly.2");
    let field_space = tech.rule("poly.4");
    let pad_side = tech.rule("licon.8a");
    let pad_end = tech.rule("licon.8");
    let to_diff = tech.rule("licon.14");
    let to_pdiff = tech.rule("licon.9");
    let npc_cover = tech.rule("licon.15");
    let li_edge = li_space / 2;
    let height = tech.row_height;
    let track = tech.tracks("met1");
    let mcon_half = tech.rule("ct.1") / 2;
    let (footer, pull_up, pull_down, header) = (sizes.footer, sizes.pull_up, sizes.pull_down, sizes.header);

    // rows, bottom to top: header, pull-downs, B step, A step and pin contacts, footer and
    // pull-ups
    let rail_clear = tech.li1_rail_half + li_space;
    let drain_y0 = rail_clear;
    let drain_y1 = drain_y0 + 2 * half;
    let header_gate_y0 = drain_y1 + tech.rule("licon.11");
    let header_gate_y1 = header_gate_y0 + header.length;
    let source_y0 = header_gate_y1 + tech.rule("licon.11");
    let source_y1 = source_y0 + 2 * half;
    let header_gate_cy = (header_gate_y0 + header_gate_y1) / 2;
    let header_diff_y1 = source_y1 + diff_cover;

    // The pull-down island hangs from the top of the nsdm band, so that the li1 of the Y
    // contact at its top clears the p_ftr bar under it. The p_ftr contacts sit low.
    let down_y1 = tech.logic.nsdm_y.1 - tech.rule("nsd.5a");
    let down_y0 = down_y1 - pull_down.width;
    let down_contact_y0 = (down_y0 + diff_cover).max(rail_clear + li_cover);
    let down_contact_y1 = down_contact_y0 + 2 * half;
    let y_contact_cy = down_y1 - diff_cover - half;
    let bar_y0 = rail_clear;
    let bar_y1 = bar_y0 + li_width;
    let stub_y0 = down_contact_y1 + li_cover + li_space;

    // the B step passes over the header, which then needs no room beside it
    let header_pad_y1 = header_gate_cy + half + pad_end;
    let b_step_y0 = (down_y1 + field_space)
        .max(header_pad_y1 + poly_space)
        .max(header_diff_y1 + field_space);
    let b_step_y1 = b_step_y0 + poly_width;
    let pin_pad_y0 = b_step_y1 + poly_space;
    let pin_contact_y0 = pin_pad_y0 + pad_side;
    let pin_contact_y1 = pin_contact_y0 + 2 * half;
    let a_step_y0 = pin_pad_y0;
    let a_step_y1 = a_step_y0 + poly_width;

    let up_y0 = (pin_contact_y1 + to_pdiff).max(pin_contact_y1 + npc_cover + tech.rule("npc.4"));
    let up_y1 = up_y0 + pull_up.width;
    let up_cy = up_y0 + pull_up.width / 2;

    // footer rows, p_ftr below the gate and VGND above it. The contacts take licon.5c along
    // the row, which keeps the island as short as the header.
    let nwell_clear = tech.logic.nwell_y.0 + tech.rule("difftap.8");
    let footer_y0 = (a_step_y1 + field_space).max(nwell_clear);
    let footer_end = diff_cover + half + to_gate;
    let footer_gate_y0 = footer_y0 + footer_end;
    let footer_gate_y1 = footer_gate_y0 + footer.length;
    let footer_y1 = footer_gate_y1 + footer_end;
    let pftr_contact_cy = footer_y0 + diff_cover + half;
    let vgnd_contact_cy = footer_gate_y1 + to_gate;
    let top_contact_y1 = height - tech.li1_rail_half - li_space;
    let top_contact_y0 = top_contact_y1 - 2 * half;

    // columns, left to right
    let footer_x0 = tech.rule("hvtp.1") + tech.rule("hvtp.4");
    let footer_x1 = footer_x0 + footer.width;
    let vgnd_line_x1 = li_edge + li_width;
    let vgnd_contact_x = footer_x0 + end_cover;
    // p_ftr rises from the pull-downs straight into the footer, under its VGND contact
    let left_p_column = vgnd_contact_x;
    let down_a_x0 = left_p_column + to_gate;
    let down_a_x1 = down_a_x0 + stack_span(pull_down, tech);
    let y_column = down_a_x1 + to_gate;
    let down_b_x0 = y_column + to_gate;
    let down_b_x1 = down_b_x0 + stack_span(pull_down, tech);
    let right_p_column = down_b_x1 + to_gate;

    // Y contact of the footer gate right of the island, as high as the VPWR li1 rail
    // allows, so that its corner clearance to the island is least
    let rise = (top_contact_y0 - footer_y1).max(0);
    let top_contact_x0 = footer_x1 + diagonal_clearance(to_pdiff, rise, tech.grid).max(pad_end + field_space);
    let top_contact_x1 = top_contact_x0 + 2 * half;

    let y_line = (right_p_column + li_width + li_space).max(top_contact_x1 + to_pdiff + end_cover);
    let up_a_x0 = y_line + to_gate;
    let up_a_x1 = up_a_x0 + pull_up.length;
    let a_contact_x = y_line + li_width / 2 + li_space + half;
    let a_pad_x1 = a_contact_x + half + pad_end;
    let up_b_x0 = (up_a_x1 + poly_space).max(a_pad_x1 + poly_space);
    let up_b_x1 = up_b_x0 + pull_up.length;
    let b_contact_x = up_b_x0 + pad_end + half;
    let up_n_column = up_b_x1 + to_gate;
    let n_line = (b_contact_x + half + li_space + li_width / 2).max(up_n_column);

    // header as far right as its contacts allow
    let header_x0 = n_line + end_cover - header.width;
    let header_x1 = header_x0 + header.width;
    let header_y_x = header_x0 - to_diff - half;
    let lvtn_cover = tech.rule("lvtn.4b");

    // width: the header's lvtn keeps half its spacing from the right edge, and the VPWR
    // line clears the n_hdr line
    let needed =
        (header_x1 + lvtn_cover + tech.rule("lvtn.2") / 2).max(n_line + li_width / 2 + li_space + li_width + li_edge);
    let mut row = RowCell::fitting(tech, name, needed);
    let width = row.width;

    let poly_edge = tech.rule("poly.2") / 2;
    within(
        "pull-up",
        up_y1 + endcap,
        height - poly_edge,
        "its gates cross the top edge keepout",
    )?;
    within(
        "pull-down",
        poly_edge,
        down_y0 - endcap,
        "its gates cross the bottom edge keepout",
    )?;
    within(
        "footer",
        footer_gate_y1 + tech.rule("hvtp.4"),
        tech.logic.hvtp_y.1 - tech.rule("hvtp.1"),
        "its hvtp notch leaves the strip at the VPWR edge under hvtp.1",
    )?;
    within(
        "header",
        header_gate_y1 + lvtn_cover + tech.rule("lvtn.9"),
        tech.logic.hvtp_y.0,
        "its lvtn comes within lvtn.9 of hvtp",
    )?;

    // pull-down island, p_ftr | A | a_mid | A | Y | B | b_mid | B | p_ftr, with the p_ftr
    // ends joined under it
    row.add(
        "diff",
        Rect::new(left_p_column - end_cover, down_y0, right_p_column + end_cover, down_y1),
    );
    for x in [left_p_column, right_p_column] {
        row.diff_contact(tech, x, down_contact_y0 + half);
        row.add("li1", Rect::new(x - half, bar_y0, x + half, down_contact_y0));
    }
    row.add(
        "li1",
        Rect::new(left_p_column - half, bar_y0, right_p_column + half, bar_y1),
    );
    row.diff_contact(tech, y_column, y_contact_cy);

    // footer island and its hvtp notch, open towards the middle of the row. The notch ends
    // hvtp.4 above the gate, so the VGND side of the island is partly under hvtp.
    row.add("diff", Rect::new(footer_x0, footer_y0, footer_x1, footer_y1));
    let pftr_contact = row.licon(tech, left_p_column, pftr_contact_cy);
    let vgnd_contact = row.licon(tech, vgnd_contact_x, vgnd_contact_cy);
    row.footer_notch(tech, footer_x0, footer_x1, footer_gate_y1);

    // pull-up island, Y | A | n_mid | B | n_hdr
    row.add(
        "diff",
        Rect::new(y_line - end_cover, up_y0, up_n_column + end_cover, up_y1),
    );
    row.diff_contact(tech, y_line, up_cy);
    row.licon(tech, up_n_column, up_cy);
    row.add(
        "li1",
        Rect::new(
            up_n_column - half - li_cover,
            up_cy - half,
            n_line + li_width / 2,
            up_cy + half,
        ),
    );

    // header, drawn with its gate horizontal so that lvtn stays clear of both rails
    let header_diff = Rect::new(header_x0, drain_y0 - diff_cover, header_x1, header_diff_y1);
    row.add("diff", header_diff);
    let header_gate = Rect::new(header_x0, header_gate_y0, header_x1, header_gate_y1);
    row.add("lvtn", header_gate.sized(lvtn_cover, lvtn_cover));
    row.nsdm = row.nsdm.union(&Region::from_rect(
        header_diff.sized(tech.rule("nsd.5a"), tech.rule("nsd.5a")),
    ));
    row.licon(tech, n_line, (drain_y0 + drain_y1) / 2);
    row.licon(tech, n_line, (source_y0 + source_y1) / 2);

    // footer gate, up on the right to a poly contact for the Y line
    let top_contact_x = top_contact_x0 + half;
    let top_contact_y = (top_contact_y0 + top_contact_y1) / 2;
    let (top_contact, top_pad) = row.poly_contact(tech, top_contact_x, top_contact_y, pad_end, pad_side);
    row.add(
        "poly",
        Rect::new(footer_x0 - endcap, footer_gate_y0, top_pad.x1, footer_gate_y1),
    );
    row.add("poly", Rect::new(top_pad.x0, footer_gate_y0, top_pad.x1, top_pad.y1));

    // A and B steps from the pull-downs up to the pull-ups, with their pin contacts
    // side by side under the pull-ups; one npc covers both
    let a_contact = row.licon(tech, a_contact_x, pin_contact_y0 + half);
    let b_contact = row.licon(tech, b_contact_x, pin_contact_y0 + half);
    let a_pad = a_contact.sized(pad_end, pad_side);
    let b_pad = b_contact.sized(pad_end, pad_side);
    row.add("poly", a_pad);
    row.add("poly", b_pad);
    row.add(
        "npc",
        Rect::new(a_contact.x0, a_contact.y0, b_contact.x1, b_contact.y1).sized(npc_cover, npc_cover),
    );
    let down_gate_y0 = down_y0 - endcap;
    let up_gate_y1 = up_y1 + endcap;
    for gate in stack_gates(pull_down, tech, down_a_x0, down_gate_y0, a_step_y1) {
        row.add("poly", gate);
    }
    row.add("poly", Rect::new(down_a_x0, a_step_y0, up_a_x1, a_step_y1));
    row.add("poly", Rect::new(up_a_x0, a_step_y0, up_a_x1, up_gate_y1));
    for gate in stack_gates(pull_down, tech, down_b_x0, down_gate_y0, b_step_y1) {
        row.add("poly", gate);
    }
    row.add("poly", Rect::new(down_b_x0, b_step_y0, up_b_x1, b_step_y1));
    row.add("poly", Rect::new(up_b_x0, b_step_y0, up_b_x1, up_gate_y1));

    // pins: li1 strips on the met1 tracks, A up over the pull-ups to the last track whose
    // pad clears the VPWR rail, B down to the track below its contact
    let track_y = |k: Coord| track.y_offset + k * track.y_pitch;
    let first_track_above = |y: Coord| (y + mcon_half - track.y_offset + track.y_pitch - 1) / track.y_pitch;
    let last_track_below = |y: Coord| (y - mcon_half - track.y_offset).div_euclid(track.y_pitch);
    let pad_top = height - tech.met1_rail_half - tech.rule("m1.2") - tech.rule("m1.4");
    let a_li_y0 = a_contact.y0 - li_cover;
    let a_track = first_track_above(a_li_y0);
    let a_top_track = last_track_below(pad_top.min(top_contact_y1));
    let a_li = Rect::new(
        a_contact.x0,
        a_li_y0,
        a_contact.x1,
        (track_y(a_top_track) + mcon_half).max(a_contact.y1 + li_cover),
    );
    let b_li_y1 = b_contact.y1 + li_cover;
    let b_track = last_track_below(b_li_y1);
    let b_li = Rect::new(
        b_contact.x0,
        (track_y(b_track - 1) - mcon_half).min(b_contact.y0 - li_cover),
        b_contact.x1,
        b_li_y1,
    );
    row.add("li1", a_li);
    row.add("li1", b_li);

    // A widened over B onto the next li1 track column, clear of the n_hdr contact
    let n_hdr_reach = up_n_column - half - li_cover - li_space - mcon_half;
    let over_b = met1_track_above(tech, b_li.y1 + li_space + mcon_half);
    let a_columns = li1_track_columns(tech, a_li.x1, n_hdr_reach);
    if let Some(&a_column) = a_columns.first().filter(|_| over_b + mcon_half <= a_li.y1) {
        row.add(
            "li1",
            Rect::new(a_li.x0, over_b - mcon_half, a_column + mcon_half, a_li.y1),
        );
    }
    row.label("A", a_contact_x, track_y(a_track));
    row.label("B", b_contact_x, track_y(b_track));

    // Y poly contact left of the header
    let (header_contact, header_pad) = row.poly_contact(tech, header_y_x, header_gate_cy, pad_side, pad_end);
    row.add(
        "poly",
        Rect::new(header_pad.x0, header_gate_y0, header_x1 + endcap, header_gate_y1),
    );

    // li1: VGND up the left edge to the footer
    let vgnd_line_x0 = li_edge;
    row.add("li1", Rect::new(vgnd_line_x0, 0, vgnd_line_x1, vgnd_contact.y1));
    row.add(
        "li1",
        Rect::new(
            vgnd_line_x0,
            vgnd_contact.y0,
            vgnd_contact.x1 + li_cover,
            vgnd_contact.y1,
        ),
    );

    // p_ftr from the left pull-down straight up to the footer
    row.add(
        "li1",
        Rect::new(
            left_p_column - half,
            down_contact_y1,
            left_p_column + half,
            pftr_contact.y1,
        ),
    );
    row.add(
        "li1",
        Rect::new(
            pftr_contact.x0 - li_cover,
            pftr_contact.y0,
            pftr_contact.x1 + li_cover,
            pftr_contact.y1,
        ),
    );

    // Y: the Y line from the header contact's row up to the top contact, and across to
    // the header gate
    let low_track = met1_track_above(tech, header_contact.y0);
    row.add(
        "li1",
        Rect::new(
            y_line - half,
            (low_track - mcon_half).min(header_contact.y0),
            y_line + half,
            top_contact.y1,
        ),
    );
    row.add(
        "li1",
        Rect::new(top_contact.x0 - li_cover, top_contact.y0, y_line + half, top_contact.y1),
    );
    row.add(
        "li1",
        Rect::new(y_line - half, header_contact.y0, header_contact.x1, header_contact.y1),
    );
    row.add(
        "li1",
        Rect::new(
            header_contact.x0,
            header_contact.y0 - li_cover,
            header_contact.x1,
            header_contact.y1 + li_cover,
        ),
    );
    row.label("Y", y_line, track_y(last_track_below(up_y0)));

    // Y landings: the stub from the pull-down drain to the Y line starts on the first li1
    // track column clear of p_ftr and reaches over the next met1 track, and a pad along the
    // top contact lies on the met1 track below it
    let p_reach = left_p_column + half + li_space + mcon_half;
    let column = li1_track_columns(tech, p_reach, y_column).first().copied();
    let stub_x0 = column
        .map_or(y_column - half, |column| column - mcon_half)
        .min(y_column - half);
    let stub_y1 = (met1_track_above(tech, stub_y0 + mcon_half) + mcon_half).max(stub_y0 + li_width);
    row.add("li1", Rect::new(stub_x0, stub_y0, y_line + half, stub_y1));
    let pad_track_y = met1_track_below(tech, top_contact.y1 - mcon_half);
    let vgnd_reach = vgnd_contact.x1 + li_cover + li_space + mcon_half;
    let left_columns = li1_track_columns(tech, vgnd_reach, y_line);
    row.add(
        "li1",
        Rect::new(
            left_columns[0] - mcon_half,
            pad_track_y - mcon_half,
            y_line + half,
            top_contact.y1,
        ),
    );

    // n_hdr down to the header source
    row.add(
        "li1",
        Rect::new(n_line - half, source_y0 - li_cover, n_line + half, up_cy + half),
    );

    // VPWR up the right edge, clear of the neighbours' rails
    row.header_drain_to_vpwr(tech, n_line, (drain_y0, drain_y1), width - li_edge);

    Ok(row.finish(tech))
}
