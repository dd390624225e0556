//! dls_nand2_1: the DLS NAND2, Y = !(A & B).

use geom::{Cell, Coord, Rect, Region};

use crate::device::{check_drawable, stack_gates, stack_span, Device, GateSizes, SizeError};
use crate::tech::Tech;
use crate::template::{diagonal_clearance, li1_track_columns, met1_track_above, met1_track_below, RowCell};

pub const DEFAULT_SIZES: GateSizes = GateSizes {
    header: Device::new(900, 150),
    pull_up: Device::new(550, 150),
    pull_down: Device::PULL_DOWN,
    footer: Device::FOOTER,
};

// lower edge of the pull-down island
const PULL_DOWN_Y: Coord = 370;
// met1 tracks of the pins; B crosses two of them
const A_TRACK_Y: Coord = 1190;
const B_TRACKS_Y: (Coord, Coord) = (1190, 1530);
const Y_LABEL_Y: Coord = 850;
// widest and longest devices that this arrangement holds, all at once; a wider pull-down
// raises the bars and the footer above them, and the footer's notch must leave hvtp.1
// of hvtp under the top edge
const MAX_PULL_UP_WIDTH: Coord = 550;
const MAX_PULL_DOWN_WIDTH: Coord = 480;
const MAX_FOOTER_WIDTH: Coord = 750;
const MAX_HEADER_WIDTH: Coord = 900;
const MAX_LENGTH: Coord = 180;
const MAX_FOOTER_LENGTH: Coord = 175;

fn check(sizes: &GateSizes, tech: &Tech) -> Result<(), SizeError> {
    let min_length = tech.rule("poly.1a");
    let limits = [
        ("header", sizes.header, MAX_HEADER_WIDTH, min_length),
        ("pull-up", sizes.pull_up, MAX_PULL_UP_WIDTH, MAX_LENGTH),
        ("pull-down", sizes.pull_down, MAX_PULL_DOWN_WIDTH, MAX_LENGTH),
        ("footer", sizes.footer, MAX_FOOTER_WIDTH, MAX_FOOTER_LENGTH),
    ];
    for (name, device, max_width, max_length) in limits {
        check_drawable(name, device, tech)?;
        if device.width > max_width || device.length > max_length {
            return Err(SizeError(format!(
                "{name} {}/{} nm is past this layout's {max_width}/{max_length} nm",
                device.width, device.length
            )));
        }
    }
    Ok(())
}

/// Rounds up to the manufacturing grid.
fn on_grid(value: Coord, grid: Coord) -> Coord {
    (value + grid - 1).div_euclid(grid) * grid
}

/// Where the latch joins one NAND2 half to the other: B's li1, the li1 track column of
/// the Y landings left of the Y line, and the met1 tracks below and above B that they cross.
pub struct Ports {
    pub b_pin: Rect,
    pub y_column: Coord,
    pub under_b: Coord,
    pub over_b: Coord,
}

pub fn generate(tech: &Tech, name: &str, sizes: &GateSizes) -> Result<Cell, SizeError> {
    let (row, _) = draw(tech, name, sizes)?;
    Ok(row.finish(tech))
}

/// Draws the cell, short of what `RowCell::finish` writes. The footer and the pull-up
/// island (n_hdr | B | Y | A | n_hdr) sit in the n-well half, the pull-down island
/// (p_ftr | B | b_mid | B | n_mid | A | a_mid | A | Y, each pull-down two gates in series)
/// and the header in the p-well half. The pull-ups lie right of
/// the pull-downs, so the A and B gates step across in two poly bars.
/// The pull-ups share Y, so only one p+ drain sits on Y, which keeps the junction leakage
/// on Y under the pull-down's at ss. Y leaves its contact upwards, runs left along the top
/// to the footer gate's contact and comes down between B and the island. The two n_hdr
/// contacts meet in a jog under the island, which runs right over the A pin to the header.
/// The footer gate runs across the row, with p_ftr below it and VGND above, so its width
/// grows along the row and the row height only has to hold its length.
pub fn draw(tech: &Tech, name: &str, sizes: &GateSizes) -> Result<(RowCell, Ports), SizeError> {
    check(sizes, tech)?;
    let grid = tech.grid;
    let half = tech.rule("licon.1") / 2;
    let contact = 2 * half;
    let to_gate = half + tech.rule("licon.11");
    let end_cover = half + tech.rule("licon.5c");
    let inner_cover = half + tech.rule("licon.5a");
    let li_cover = tech.rule("li.5");
    let li_space = tech.rule("li.3");
    let li_width = tech.rule("li.1");
    let endcap = tech.rule("poly.8");
    let poly_space = tech.rule("poly.2");
    let poly_to_diff = tech.rule("poly.4");
    let pad_end = tech.rule("licon.8");
    let pad_side = tech.rule("licon.8a");
    let npc_cover = tech.rule("licon.15");
    let to_pdiff = tech.rule("licon.9");
    let bar = tech.rule("poly.1a");
    let pitch = |device: Device| 2 * to_gate + device.length;
    let height = tech.row_height;

    // header rows, gate horizontal as in the inverter
    let drain_y0 = tech.li1_rail_half + li_space;
    let drain_y1 = drain_y0 + contact;
    let gate_y0 = drain_y1 + tech.rule("licon.11");
    let gate_y1 = gate_y0 + sizes.header.length;
    let source_y0 = gate_y1 + tech.rule("licon.11");
    let source_y1 = source_y0 + contact;
    let header_diff_y1 = source_y1 + tech.rule("licon.5a");
    let header_half = sizes.header.width / 2;

    // pull-down and Y poly contact of the header gate
    let down_y1 = PULL_DOWN_Y + sizes.pull_down.width;
    let down_cy = PULL_DOWN_Y + sizes.pull_down.width / 2;
    let mid_cy = (gate_y0 + gate_y1) / 2;
    let mid_pad_y1 = mid_cy + half + pad_side;
    let mid_npc_y1 = mid_cy + half + npc_cover;

    // A contact on its track, with npc clear of the header gate's npc
    let a_licon_y0 = (A_TRACK_Y - half).max(mid_npc_y1 + tech.rule("npc.2") + npc_cover);
    let a_licon_y1 = a_licon_y0 + contact;
    let a_pad_y0 = a_licon_y0 - pad_side;
    let a_pin_y0 = (A_TRACK_Y - half).min(a_licon_y0);
    let a_pin_y1 = (A_TRACK_Y + half).max(a_licon_y1);

    // n_hdr jog above the A pin, pull-up island centred above the jog
    let jog_y0 = a_pin_y1 + li_space;
    let jog_y1 = jog_y0 + li_width;
    let up_cy = jog_y1 + li_space + half + li_cover;
    let up_y0 = up_cy - sizes.pull_up.width / 2;
    let up_y1 = up_y0 + sizes.pull_up.width;

    // Y contact under the VPWR li1 rail
    let top_y1 = height - tech.li1_rail_half - li_space;
    let top_y0 = top_y1 - contact;
    let pdiff_floor = tech.logic.nwell_y.0 + tech.rule("difftap.8");
    if up_y0 < pdiff_floor || up_cy + half + li_cover + li_space > top_y0 {
        return Err(SizeError(
            "the pull-up island does not fit between the A pin and the top contact".into(),
        ));
    }

    // columns left of the Y line, the footer island starting at the hvtp notch
    let vgnd_column = tech.rule("hvtp.1") + tech.rule("hvtp.4") - to_gate;
    let footer_x0 = vgnd_column + to_gate;
    let footer_x1 = footer_x0 + sizes.footer.width;
    let vgnd_contact_x = footer_x0 + end_cover;
    let footer_column = footer_x1 - end_cover;
    let b_down_x0 = footer_column + to_gate;
    let b_down_x1 = b_down_x0 + stack_span(sizes.pull_down, tech);
    let a_down_x0 = b_down_x1 + poly_space;
    let a_down_x1 = a_down_x0 + stack_span(sizes.pull_down, tech);
    let lower_y_column = a_down_x1 + to_gate;

    // offsets from the pull-up's first n_hdr contact
    let b_up_dx0 = to_gate;
    let b_up_dx1 = b_up_dx0 + sizes.pull_up.length;
    let mid_y_dx = pitch(sizes.pull_up);
    let a_up_dx0 = mid_y_dx + to_gate;
    let a_up_dx1 = a_up_dx0 + sizes.pull_up.length;
    let far_hdr_dx = 2 * pitch(sizes.pull_up);
    let a_licon_dx0 = b_up_dx1 + poly_space + pad_end;
    let a_pin_dx1 = a_licon_dx0 + contact + li_cover;

    // The A bar ends a bar's width into the A contact's pad, short of the upper gate, and
    // the header keeps poly.4 from that end, so that the bar can sit below the header's top.
    let a_bar_dx1 = a_licon_dx0 - pad_end + bar;
    let source_dx =
        (a_pin_dx1 + li_space + half).max(a_bar_dx1 + poly_to_diff + 2 * header_half - tech.rule("licon.5c") - half);

    // A bar above the pull-down and the header gate's pad
    let a_bar_y0 = (down_y1 + poly_to_diff).max(mid_pad_y1 + poly_space);
    let a_bar_y1 = a_bar_y0 + bar;

    // B contact above the A bar, as far left as p_ftr's li1 allows
    let b_pad_y0 = a_bar_y1 + poly_space;
    let b_licon_y0 = b_pad_y0 + pad_end;
    let b_licon_y1 = b_licon_y0 + contact;
    let b_pad_y1 = b_licon_y1 + pad_end;
    let b_bar_y1 = b_pad_y0 + bar;
    let b_licon_x0 = on_grid(footer_column + half + li_space, grid);
    let b_licon_x1 = b_licon_x0 + contact;

    // footer rows above the B contact: p_ftr contact, gate, VGND contact
    let footer_y0 = on_grid(
        pdiff_floor
            .max(b_bar_y1 + poly_to_diff)
            .max(b_licon_y1 + diagonal_clearance(to_pdiff, (b_licon_x0 - footer_x1).max(0), grid))
            .max(b_pad_y1 + diagonal_clearance(poly_to_diff, (b_licon_x0 - pad_side - footer_x1).max(0), grid)),
        grid,
    );
    let p_ftr_cy = footer_y0 + tech.rule("licon.5a") + half;
    let footer_gate_y0 = p_ftr_cy + to_gate;
    let footer_gate_y1 = footer_gate_y0 + sizes.footer.length;
    let vgnd_cy = footer_gate_y1 + to_gate;
    let footer_y1 = vgnd_cy + half + tech.rule("licon.5a");
    let notch_top = footer_gate_y1 + tech.rule("hvtp.4");
    if notch_top + tech.rule("hvtp.1") > height || vgnd_cy + half + li_cover + li_space > height - tech.li1_rail_half {
        return Err(SizeError(
            "the footer does not fit under the VPWR rail; shorten the footer or narrow the pull-downs".into(),
        ));
    }

    // Y contact right of the footer island, with its poly dropping to the footer gate
    let top_x0 = footer_x1 + diagonal_clearance(to_pdiff, (top_y0 - footer_y1).max(0), grid);
    let top_x1 = top_x0 + contact;

    // Y line right of B, and the pull-up island right of the Y line
    let y_line = on_grid(b_licon_x1 + li_space + half, grid);
    let first_hdr_column = on_grid(
        (y_line + contact + li_space)
            .max(top_x1 + diagonal_clearance(to_pdiff, (top_y0 - up_y1).max(0), grid) + end_cover)
            .max(b_licon_x1 + diagonal_clearance(to_pdiff, (up_y0 - b_licon_y1).max(0), grid) + end_cover)
            .max(b_licon_x1 + pad_side + diagonal_clearance(poly_to_diff, (up_y0 - b_pad_y1).max(0), grid) + end_cover),
        grid,
    );

    // columns right of the Y line
    let b_up_x0 = first_hdr_column + b_up_dx0;
    let b_up_x1 = first_hdr_column + b_up_dx1;
    let mid_y_column = first_hdr_column + mid_y_dx;
    let a_up_x0 = first_hdr_column + a_up_dx0;
    let a_up_x1 = first_hdr_column + a_up_dx1;
    let far_hdr_column = first_hdr_column + far_hdr_dx;
    let a_licon_x0 = first_hdr_column + a_licon_dx0;
    let a_licon_x1 = a_licon_x0 + contact;
    let a_bar_x1 = first_hdr_column + a_bar_dx1;
    let mid_x = lower_y_column + inner_cover + tech.rule("licon.14") + half;
    let header_x0_min = mid_x + half + tech.rule("licon.14");
    let source_x = (first_hdr_column + source_dx).max(header_x0_min + 2 * header_half - tech.rule("licon.5c") - half);
    let header_x1 = source_x + half + tech.rule("licon.5c");
    let header_x0 = header_x1 - 2 * header_half;

    // width from the VPWR line and the header's lvtn
    let lvtn_cover = tech.rule("lvtn.4b");
    let vpwr_line = li_space + li_width + tech.li1_rail_half;
    let needed = (source_x + half + vpwr_line)
        .max(far_hdr_column + half + vpwr_line)
        .max(header_x1 + lvtn_cover + tech.rule("lvtn.2") / 2);
    let mut row = RowCell::fitting(tech, name, needed);
    let width = row.width;

    // footer island, p_ftr below the gate and VGND above
    row.add("diff", Rect::new(footer_x0, footer_y0, footer_x1, footer_y1));
    row.diff_contact(tech, footer_column, p_ftr_cy);
    row.licon(tech, vgnd_contact_x, vgnd_cy);

    // pull-up island
    row.add(
        "diff",
        Rect::new(first_hdr_column - end_cover, up_y0, far_hdr_column + end_cover, up_y1),
    );
    for x in [first_hdr_column, mid_y_column, far_hdr_column] {
        row.diff_contact(tech, x, up_cy);
    }

    // pull-down island, no contact on n_mid
    let pull_down = Rect::new(
        footer_column - end_cover,
        PULL_DOWN_Y,
        lower_y_column + inner_cover,
        down_y1,
    );
    row.add("diff", pull_down);
    row.nsdm = row.nsdm.union(&Region::from_rect(
        pull_down.sized(tech.rule("nsd.5a"), tech.rule("nsd.5a")),
    ));
    for x in [footer_column, lower_y_column] {
        row.diff_contact(tech, x, down_cy);
    }

    // header with its drain towards VGND and its contacts under the n_hdr line
    let header_diff = Rect::new(header_x0, drain_y0 - tech.rule("licon.5a"), header_x1, header_diff_y1);
    row.add("diff", header_diff);
    let header_gate = Rect::new(header_x0, gate_y0, header_x1, gate_y1);
    row.add("lvtn", header_gate.sized(lvtn_cover, lvtn_cover));
    row.nsdm = row.nsdm.union(&Region::from_rect(
        header_diff.sized(tech.rule("nsd.5a"), tech.rule("nsd.5a")),
    ));
    row.licon(tech, source_x, (drain_y0 + drain_y1) / 2);
    row.licon(tech, source_x, (source_y0 + source_y1) / 2);

    // footer gate in an hvtp notch open towards the middle of the row
    // The notch ends hvtp.4 above the gate, and the VGND row of the island runs on under hvtp.
    row.footer_notch(tech, footer_x0, footer_x1, footer_gate_y1);

    // Y poly contact right of the footer, and the Y line over the top to the shared drain
    let (top_contact, top_pad) = row.poly_contact(tech, top_x0 + half, (top_y0 + top_y1) / 2, pad_side, pad_end);
    let leg_x1 = top_pad.x0 + sizes.footer.length;
    row.add(
        "poly",
        Rect::new(footer_x0 - endcap, footer_gate_y0, leg_x1, footer_gate_y1),
    );
    row.add("poly", Rect::new(top_pad.x0, footer_gate_y0, leg_x1, top_pad.y1));
    row.add(
        "li1",
        Rect::new(top_contact.x0 - li_cover, top_y0, mid_y_column + half, top_y1),
    );
    row.add(
        "li1",
        Rect::new(mid_y_column - half, up_cy, mid_y_column + half, top_y1),
    );

    // Y poly contact left of the header, joined to the pull-down's Y contact
    let (mid_contact, mid_pad) = row.poly_contact(tech, mid_x, mid_cy, pad_end, pad_side);
    row.add("poly", Rect::new(mid_pad.x0, gate_y0, header_x1 + endcap, gate_y1));
    row.add(
        "li1",
        Rect::new(
            lower_y_column.min(y_line) - half,
            mid_contact.y0,
            mid_contact.x1 + li_cover,
            mid_contact.y1,
        ),
    );

    // Y line from the header gate's contact up to the top
    row.add("li1", Rect::new(y_line - half, mid_contact.y0, y_line + half, top_y1));
    row.label("Y", y_line, Y_LABEL_Y);

    // B: lower gate up to the upper bar, over to the upper gate
    for gate in stack_gates(sizes.pull_down, tech, b_down_x0, PULL_DOWN_Y - endcap, b_bar_y1) {
        row.add("poly", gate);
    }
    row.add("poly", Rect::new(b_down_x0, b_pad_y0, b_up_x1, b_bar_y1));
    row.add("poly", Rect::new(b_up_x0, b_pad_y0, b_up_x1, up_y1 + endcap));
    row.poly_contact(tech, b_licon_x0 + half, b_licon_y0 + half, pad_side, pad_end);
    let b_pin = Rect::new(
        b_licon_x0,
        (B_TRACKS_Y.0 - half).min(b_licon_y0 - li_cover),
        b_licon_x1,
        (B_TRACKS_Y.1 + half).max(b_licon_y1 + li_cover),
    );
    row.add("li1", b_pin);
    row.label("B", b_licon_x0 + half, B_TRACKS_Y.0);

    // Y landings on the li1 track column left of the Y line, below and above B, clear of
    // p_ftr's li1
    let via_half = tech.rule("ct.1") / 2;
    let p_ftr_reach = footer_column + half + li_space + via_half;
    let column = li1_track_columns(tech, p_ftr_reach, y_line)
        .last()
        .copied()
        .unwrap_or(y_line);
    let low_track = met1_track_above(tech, mid_contact.y0);
    let under_b = met1_track_below(tech, b_pin.y0 - li_space - via_half);
    row.add(
        "li1",
        Rect::new(
            column - via_half,
            (low_track - via_half).min(down_cy - half - li_cover),
            y_line + half,
            under_b + via_half,
        ),
    );
    let over_b = met1_track_above(tech, b_pin.y1 + li_space + via_half);
    row.add(
        "li1",
        Rect::new(column - via_half, over_b - via_half, y_line + half, top_y1),
    );

    // A: lower gate up to the lower bar, over into the contact's pad, upper gate down to it
    for gate in stack_gates(sizes.pull_down, tech, a_down_x0, PULL_DOWN_Y - endcap, a_bar_y1) {
        row.add("poly", gate);
    }
    row.add("poly", Rect::new(a_down_x0, a_bar_y0, a_bar_x1, a_bar_y1));
    row.add("poly", Rect::new(a_up_x0, a_pad_y0, a_up_x1, up_y1 + endcap));
    row.poly_contact(tech, a_licon_x0 + half, a_licon_y0 + half, pad_end, pad_side);
    let a_pin = Rect::new(y_line + half + li_space, a_pin_y0, a_licon_x1 + li_cover, a_pin_y1);
    row.add("li1", a_pin);
    let a_label_x = on_grid((a_pin.x0 + a_pin.x1) / 2, grid);
    row.label("A", a_label_x, A_TRACK_Y);

    // VGND up the left edge and over to its contact, p_ftr straight down. The VGND
    // contact is covered along the row to keep li.3 from p_ftr's contact on narrow footers.
    row.add("li1", Rect::new(vgnd_column - half, 0, vgnd_column + half, vgnd_cy));
    row.add(
        "li1",
        Rect::new(
            vgnd_column - half,
            vgnd_cy - half,
            vgnd_contact_x + half + li_cover,
            vgnd_cy + half,
        ),
    );
    row.add(
        "li1",
        Rect::new(footer_column - half, down_cy, footer_column + half, p_ftr_cy),
    );

    // n_hdr from both ends of the pull-up island down to the jog, and over the A pin to
    // the header source
    for x in [first_hdr_column, far_hdr_column] {
        row.add("li1", Rect::new(x - half, jog_y0, x + half, up_cy));
    }
    row.add(
        "li1",
        Rect::new(first_hdr_column - half, jog_y0, source_x + half, jog_y1),
    );
    row.add(
        "li1",
        Rect::new(source_x - half, source_y0 - li_cover, source_x + half, jog_y1),
    );

    // VPWR up the right edge, clear of the neighbours' rails
    row.header_drain_to_vpwr(tech, source_x, (drain_y0, drain_y1), width - tech.li1_rail_half);

    let ports = Ports {
        b_pin,
        y_column: column,
        under_b,
        over_b,
    };
    Ok((row, ports))
}
