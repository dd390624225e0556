use geom::{Cell, Coord, Layer, Point, Polygon, Rect, Region};

use crate::tech::Tech;

/// A logic cell on the unithd row, with the kit's edge profile, while it is drawn.
///
/// Implants, hvtp and the li1 rails are kept as regions until `finish`, so that a
/// generator can cut a notch or trim a rail before they are written.
pub struct RowCell {
    pub cell: Cell,
    pub width: Coord,
    pub height: Coord,
    pub nsdm: Region,
    pub psdm: Region,
    pub hvtp: Region,
    pub li_rail_vgnd: Region,
    pub li_rail_vpwr: Region,
}

/// Horizontal offset that keeps a corner `space` away at vertical offset `rise`, on the grid.
pub fn diagonal_clearance(space: Coord, rise: Coord, grid: Coord) -> Coord {
    if rise >= space {
        return 0;
    }
    let exact = ((space * space - rise * rise) as f64).sqrt();
    (exact / grid as f64).ceil() as Coord * grid
}

/// The li1 track columns from `x0` to `x1`. OpenROAD's first pin-access search takes only
/// points on these columns and on met1 tracks, so an output wants its li1 over them.
pub fn li1_track_columns(tech: &Tech, x0: Coord, x1: Coord) -> Vec<Coord> {
    let grid = tech.tracks("li1");
    let first = (x0 - grid.x_offset + grid.x_pitch - 1).div_euclid(grid.x_pitch);
    (first..)
        .map(|index| grid.x_offset + index * grid.x_pitch)
        .take_while(|&x| x <= x1)
        .collect()
}

/// The lowest met1 track at or above `y`.
pub fn met1_track_above(tech: &Tech, y: Coord) -> Coord {
    let grid = tech.tracks("met1");
    grid.y_offset + (y - grid.y_offset + grid.y_pitch - 1).div_euclid(grid.y_pitch) * grid.y_pitch
}

/// The highest met1 track at or below `y`.
pub fn met1_track_below(tech: &Tech, y: Coord) -> Coord {
    let grid = tech.tracks("met1");
    grid.y_offset + (y - grid.y_offset).div_euclid(grid.y_pitch) * grid.y_pitch
}

pub fn layer(name: &str) -> Layer {
    Layer::parse(name).unwrap_or_else(|e| panic!("{e}"))
}

impl RowCell {
    pub fn new(tech: &Tech, name: &str, sites: Coord) -> RowCell {
        let width = sites * tech.site_width;
        let height = tech.row_height;
        let profile = tech.logic;
        let mut cell = Cell::new(name);

        // outline
        let outline = Rect::new(0, 0, width, height);
        cell.add_rect(layer("areaid.sc"), outline);
        cell.add_rect(layer("prBoundary"), outline);

        // wells
        let (nwell_y0, nwell_y1) = profile.nwell_y;
        let overhang = profile.nwell_overhang;
        cell.add_rect(
            layer("nwell"),
            Rect::new(-overhang, nwell_y0, width + overhang, nwell_y1),
        );

        // met1 rails
        let half = tech.met1_rail_half;
        cell.add_rect(layer("met1"), Rect::new(0, -half, width, half));
        cell.add_rect(layer("met1"), Rect::new(0, height - half, width, height + half));

        let li_half = tech.li1_rail_half;
        RowCell {
            cell,
            width,
            height,
            nsdm: Region::from_rect(Rect::new(0, profile.nsdm_y.0, width, profile.nsdm_y.1)),
            psdm: Region::from_rect(Rect::new(0, profile.psdm_y.0, width, profile.psdm_y.1)),
            hvtp: Region::from_rect(Rect::new(0, profile.hvtp_y.0, width, profile.hvtp_y.1)),
            li_rail_vgnd: Region::from_rect(Rect::new(0, -li_half, width, li_half)),
            li_rail_vpwr: Region::from_rect(Rect::new(0, height - li_half, width, height + li_half)),
        }
    }

    /// The narrowest cell of whole sites that is at least `needed` wide.
    pub fn fitting(tech: &Tech, name: &str, needed: Coord) -> RowCell {
        let sites = (needed + tech.site_width - 1) / tech.site_width;
        RowCell::new(tech, name, sites)
    }

    pub fn add(&mut self, name: &str, rect: Rect) {
        self.cell.add_rect(layer(name), rect);
    }

    /// A square licon centred on (x, y).
    pub fn licon(&mut self, tech: &Tech, x: Coord, y: Coord) -> Rect {
        let size = tech.rule("licon.1");
        let rect = Rect::centred(x, y, size, size);
        self.add("licon1", rect);
        rect
    }

    /// A diffusion contact centred on (x, y), with li1 over it extended by li.5 above and below.
    pub fn diff_contact(&mut self, tech: &Tech, x: Coord, y: Coord) {
        let contact = self.licon(tech, x, y);
        let cover = tech.rule("li.5");
        self.add(
            "li1",
            Rect::new(contact.x0, contact.y0 - cover, contact.x1, contact.y1 + cover),
        );
    }

    /// A poly contact centred on (x, y) under npc, its poly pad extended from the contact by
    /// `pad_x` and `pad_y`. Returns the contact and the pad.
    pub fn poly_contact(&mut self, tech: &Tech, x: Coord, y: Coord, pad_x: Coord, pad_y: Coord) -> (Rect, Rect) {
        let contact = self.licon(tech, x, y);
        let pad = contact.sized(pad_x, pad_y);
        let npc_cover = tech.rule("licon.15");
        self.add("poly", pad);
        self.add("npc", contact.sized(npc_cover, npc_cover));
        (contact, pad)
    }

    pub fn label(&mut self, text: &str, x: Coord, y: Coord) {
        self.cell.add_label(layer("li1.label"), text, x, y);
    }

    /// Cuts the hvtp notch around a standard-threshold footer gate, from the bottom of the
    /// hvtp band to hvtp.4 above the footer island.
    pub fn footer_notch(&mut self, tech: &Tech, gate_x0: Coord, gate_x1: Coord, island_y1: Coord) {
        let space = tech.rule("hvtp.4");
        let notch = Rect::new(gate_x0 - space, tech.logic.hvtp_y.0, gate_x1 + space, island_y1 + space);
        self.hvtp = self.hvtp.difference(&Region::from_rect(notch));
    }

    /// Ties the header drain contact at `column` to VPWR by an li1 line up the right edge,
    /// ending at `right`, and stops the VGND li1 rail short of that drain.
    pub fn header_drain_to_vpwr(&mut self, tech: &Tech, column: Coord, drain: (Coord, Coord), right: Coord) {
        let half = tech.rule("licon.1") / 2;
        let li_cover = tech.rule("li.5");
        let (drain_y0, drain_y1) = drain;
        self.add("li1", Rect::new(column - half - li_cover, drain_y0, right, drain_y1));
        self.add(
            "li1",
            Rect::new(
                right - tech.rule("li.1"),
                drain_y0,
                right,
                self.height - tech.li1_rail_half,
            ),
        );

        // A cell turned over in the facing row starts its rail as far before a site edge as
        // ours ends after one, so we end ours at most half of a site less li.3 past a site
        // edge, which keeps li.3 between the two.
        let site = tech.site_width;
        let mut vgnd_end = column - half - li_cover - tech.rule("li.3");
        vgnd_end -= (vgnd_end.rem_euclid(site) - (site - tech.rule("li.3")) / 2).max(0);
        let kept = Rect::new(0, -self.height, vgnd_end, self.height);
        self.li_rail_vgnd = self.li_rail_vgnd.intersection(&Region::from_rect(kept));
    }

    /// Copies a part drawn as a row cell of its own, moved right by `dx`, into this cell,
    /// without the outline, well and met1 rails that `new` drew for it. The part's implants,
    /// hvtp and li1 rails replace this cell's over the part's span. Its labels take the names
    /// that `names` gives them, and unnamed labels are dropped.
    pub fn place(&mut self, tech: &Tech, part: RowCell, dx: Coord, names: &[(&str, &str)]) {
        let frame = RowCell::new(tech, &part.cell.name, part.width / tech.site_width).cell;
        for (layer, polygons) in part.cell.shapes {
            let drawn = frame.shapes.get(&layer);
            for polygon in polygons {
                if drawn.is_some_and(|shapes| shapes.contains(&polygon)) {
                    continue;
                }
                let points = polygon.points.iter().map(|p| Point::new(p.x + dx, p.y)).collect();
                self.cell.add_polygon(layer, Polygon::new(points));
            }
        }
        for label in part.cell.labels {
            if let Some((_, name)) = names.iter().find(|(old, _)| *old == label.text) {
                self.cell.add_label(label.layer, name, label.at.x + dx, label.at.y);
            }
        }

        let span = Region::from_rect(Rect::new(dx, -2 * self.height, dx + part.width, 2 * self.height));
        let regions = [
            (&mut self.nsdm, part.nsdm),
            (&mut self.psdm, part.psdm),
            (&mut self.hvtp, part.hvtp),
            (&mut self.li_rail_vgnd, part.li_rail_vgnd),
            (&mut self.li_rail_vpwr, part.li_rail_vpwr),
        ];
        for (mine, theirs) in regions {
            let moved = theirs.translated(dx, 0).intersection(&span);
            *mine = mine.difference(&span).union(&moved);
        }
    }

    /// Joins two li1 nets on met1: an mcon on each, a wire along the met1 track of `from`
    /// to the column of `to`, and up or down that column. The wire keeps to m1.1 so that
    /// pads on the neighbouring tracks keep m1.2 from it.
    pub fn met1_link(&mut self, tech: &Tech, from: Point, to: Point) {
        let size = tech.rule("ct.1");
        let (near, far) = (tech.rule("m1.4"), tech.rule("m1.5"));
        let half = tech.rule("m1.1") / 2;
        let start = Rect::centred(from.x, from.y, size, size);
        let end = Rect::centred(to.x, to.y, size, size);
        self.add("mcon", start);
        self.add("mcon", end);
        self.add("met1", start.sized(far, near));
        self.add("met1", end.sized(near, far));
        self.add("met1", Rect::new(from.x, from.y - half, to.x, from.y + half).sized(half, 0));
        self.add("met1", Rect::new(to.x - half, from.y, to.x + half, to.y));
    }

    /// Writes the regions, rail contacts and supply pins, and returns the cell.
    pub fn finish(mut self, tech: &Tech) -> Cell {
        let layers = [
            ("nsdm", &self.nsdm),
            ("psdm", &self.psdm),
            ("hvtp", &self.hvtp),
            ("li1", &self.li_rail_vgnd),
            ("li1", &self.li_rail_vpwr),
        ];
        for (name, region) in layers {
            self.cell.add_region(layer(name), region);
        }

        // rail contacts on the li1 site grid, where the li1 rail is kept
        let size = tech.rule("ct.1");
        let pitch = tech.tracks("li1").x_pitch;
        let offset = tech.tracks("li1").x_offset;
        for (rail, y) in [(&self.li_rail_vgnd, 0), (&self.li_rail_vpwr, self.height)] {
            let mut x = offset;
            while x < self.width {
                let contact = Rect::centred(x, y, size, size);
                if rail.contains_rect(&contact) {
                    self.cell.add_rect(layer("mcon"), contact);
                }
                x += pitch;
            }
        }

        // supply pins, placed as the kit places them on its first site
        let marker = Rect::centred(offset, 0, size, size);
        let top = marker.translated(0, self.height);
        self.cell.add_rect(layer("met1.pin"), marker);
        self.cell.add_label(layer("met1.label"), "VGND", offset, 0);
        self.cell.add_rect(layer("met1.pin"), top);
        self.cell.add_label(layer("met1.label"), "VPWR", offset, self.height);
        self.cell.add_rect(layer("nwell.pin"), top);
        self.cell.add_label(layer("nwell.label"), "VPB", offset, self.height);
        self.cell.add_rect(layer("pwell.pin"), marker);
        self.cell.add_label(layer("pwell.label"), "VNB", offset, 0);
        self.cell
    }
}
