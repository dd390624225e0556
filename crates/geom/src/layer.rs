use crate::{Error, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

/// One layer and purpose of the kit, with its GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub purpose: Purpose,
    pub gds_layer: i16,
    pub gds_datatype: i16,
}

// Numbers from the kit's layer map (libs.tech/klayout/tech/sky130A.lyp)
const TABLE: &[(&str, Purpose, i16, i16)] = &[
    ("nwell", Purpose::Drawing, 64, 20),
    ("nwell", Purpose::Pin, 64, 16),
    ("nwell", Purpose::Label, 64, 5),
    ("pwell", Purpose::Drawing, 64, 44),
    ("pwell", Purpose::Pin, 122, 16),
    ("pwell", Purpose::Label, 64, 59),
    ("diff", Purpose::Drawing, 65, 20),
    ("tap", Purpose::Drawing, 65, 44),
    ("psdm", Purpose::Drawing, 94, 20),
    ("nsdm", Purpose::Drawing, 93, 44),
    ("lvtn", Purpose::Drawing, 125, 44),
    ("hvtp", Purpose::Drawing, 78, 44),
    ("poly", Purpose::Drawing, 66, 20),
    ("poly", Purpose::Pin, 66, 16),
    ("poly", Purpose::Label, 66, 5),
    ("licon1", Purpose::Drawing, 66, 44),
    ("npc", Purpose::Drawing, 95, 20),
    ("li1", Purpose::Drawing, 67, 20),
    ("li1", Purpose::Pin, 67, 16),
    ("li1", Purpose::Label, 67, 5),
    ("mcon", Purpose::Drawing, 67, 44),
    ("met1", Purpose::Drawing, 68, 20),
    ("met1", Purpose::Pin, 68, 16),
    ("met1", Purpose::Label, 68, 5),
    ("via", Purpose::Drawing, 68, 44),
    ("met2", Purpose::Drawing, 69, 20),
    ("met2", Purpose::Pin, 69, 16),
    ("met2", Purpose::Label, 69, 5),
    ("via2", Purpose::Drawing, 69, 44),
    ("met3", Purpose::Drawing, 70, 20),
    ("met3", Purpose::Pin, 70, 16),
    ("met3", Purpose::Label, 70, 5),
    ("via3", Purpose::Drawing, 70, 44),
    ("met4", Purpose::Drawing, 71, 20),
    ("met4", Purpose::Pin, 71, 16),
    ("met4", Purpose::Label, 71, 5),
    ("via4", Purpose::Drawing, 71, 44),
    ("met5", Purpose::Drawing, 72, 20),
    ("met5", Purpose::Pin, 72, 16),
    ("met5", Purpose::Label, 72, 5),
    ("areaid.sc", Purpose::Drawing, 81, 4),
    ("prBoundary", Purpose::Drawing, 235, 4),
];

impl Layer {
    fn lookup(name: &str, purpose: Purpose) -> Result<Layer> {
        TABLE
            .iter()
            .find(|(n, p, _, _)| *n == name && *p == purpose)
            .map(|&(n, p, l, d)| Layer {
                name: n,
                purpose: p,
                gds_layer: l,
                gds_datatype: d,
            })
            .ok_or_else(|| {
                let suffix = match purpose {
                    Purpose::Drawing => "",
                    Purpose::Pin => ".pin",
                    Purpose::Label => ".label",
                };
                Error::UnknownLayer(format!("{name}{suffix}"))
            })
    }

    pub fn drawing(name: &str) -> Result<Layer> {
        Layer::lookup(name, Purpose::Drawing)
    }

    pub fn pin(name: &str) -> Result<Layer> {
        Layer::lookup(name, Purpose::Pin)
    }

    pub fn label(name: &str) -> Result<Layer> {
        Layer::lookup(name, Purpose::Label)
    }

    /// Parses "met1", "met1.pin" or "met1.label".
    pub fn parse(spec: &str) -> Result<Layer> {
        match spec.rsplit_once('.') {
            Some((name, "pin")) => Layer::pin(name),
            Some((name, "label")) => Layer::label(name),
            Some((name, "drawing")) => Layer::drawing(name),
            _ => Layer::drawing(spec),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        TABLE
            .iter()
            .find(|(_, _, l, d)| *l == layer && *d == datatype)
            .map(|&(n, p, l, d)| Layer {
                name: n,
                purpose: p,
                gds_layer: l,
                gds_datatype: d,
            })
    }

    pub fn all() -> impl Iterator<Item = Layer> {
        TABLE.iter().map(|&(n, p, l, d)| Layer {
            name: n,
            purpose: p,
            gds_layer: l,
            gds_datatype: d,
        })
    }
}

impl std::fmt::Display for Layer {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self.purpose {
            Purpose::Drawing => write!(f, "{}", self.name),
            Purpose::Pin => write!(f, "{}.pin", self.name),
            Purpose::Label => write!(f, "{}.label", self.name),
        }
    }
}
