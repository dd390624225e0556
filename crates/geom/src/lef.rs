use std::fmt::Write as _;
use std::panic::{self, AssertUnwindSafe};
use std::path::{Path, PathBuf};

use lef21::{
    LefDecimal, LefError, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinShape, LefPinUse, LefShape,
};

use crate::{Coord, Error, Layer, Point, Polygon, Rect, Region, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
    pub shape_abutment: bool,
    /// ANTENNAGATEAREA and ANTENNADIFFAREA, in square nanometres
    pub gate_area: Option<i64>,
    pub diff_area: Option<i64>,
    pub shapes: Vec<(Layer, Rect)>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Macro {
    pub name: String,
    pub class: String,
    pub size: (Coord, Coord),
    pub site: String,
    pub symmetry: String,
    pub pins: Vec<Pin>,
    pub obs: Vec<(Layer, Rect)>,
}

impl Direction {
    fn keyword(self) -> &'static str {
        match self {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        }
    }
}

impl PinUse {
    fn keyword(self) -> &'static str {
        match self {
            PinUse::Signal => "SIGNAL",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        }
    }
}

// Writing

/// Writes the macros in the layout of the kit's cell library LEF.
pub fn write(path: &Path, macros: &[Macro]) -> Result<()> {
    let mut text = String::new();
    text.push_str("VERSION 5.7 ;\n");
    text.push_str("  DIVIDERCHAR \"/\" ;\n");
    text.push_str("  BUSBITCHARS \"[]\" ;\n");
    text.push_str("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n");
    for item in macros {
        write_macro(&mut text, item);
    }
    text.push_str("END LIBRARY\n");

    crate::write_file(path, text)
}

fn write_macro(text: &mut String, item: &Macro) {
    let name = &item.name;
    let _ = writeln!(text, "MACRO {name}");
    if !item.class.is_empty() {
        let _ = writeln!(text, "  CLASS {} ;", item.class);
    }
    let _ = writeln!(text, "  FOREIGN {name} 0.000 0.000 ;");
    let _ = writeln!(text, "  ORIGIN 0.000 0.000 ;");
    let _ = writeln!(text, "  SIZE {} BY {} ;", microns(item.size.0), microns(item.size.1));
    if !item.symmetry.is_empty() {
        let _ = writeln!(text, "  SYMMETRY {} ;", item.symmetry);
    }
    if !item.site.is_empty() {
        let _ = writeln!(text, "  SITE {} ;", item.site);
    }

    for pin in &item.pins {
        let _ = writeln!(text, "  PIN {}", pin.name);
        let _ = writeln!(text, "    DIRECTION {} ;", pin.direction.keyword());
        let _ = writeln!(text, "    USE {} ;", pin.use_.keyword());
        if pin.shape_abutment {
            text.push_str("    SHAPE ABUTMENT ;\n");
        }
        if let Some(area) = pin.gate_area {
            let _ = writeln!(text, "    ANTENNAGATEAREA {} ;", square_microns(area));
        }
        if let Some(area) = pin.diff_area {
            let _ = writeln!(text, "    ANTENNADIFFAREA {} ;", square_microns(area));
        }
        if !pin.shapes.is_empty() {
            text.push_str("    PORT\n");
            write_shapes(text, &pin.shapes);
            text.push_str("    END\n");
        }
        let _ = writeln!(text, "  END {}", pin.name);
    }

    if !item.obs.is_empty() {
        text.push_str("  OBS\n");
        write_shapes(text, &item.obs);
        text.push_str("  END\n");
    }
    let _ = writeln!(text, "END {name}");
}

/// One LAYER statement per run of shapes on the same layer, so the order survives a read.
fn write_shapes(text: &mut String, shapes: &[(Layer, Rect)]) {
    let mut current: Option<&str> = None;
    for (layer, rect) in shapes {
        if current != Some(layer.name) {
            let _ = writeln!(text, "      LAYER {} ;", layer.name);
            current = Some(layer.name);
        }
        let _ = writeln!(
            text,
            "        RECT {} {} {} {} ;",
            microns(rect.x0),
            microns(rect.y0),
            microns(rect.x1),
            microns(rect.y1)
        );
    }
}

fn microns(value: Coord) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.unsigned_abs();
    format!("{sign}{}.{:03}", magnitude / 1000, magnitude % 1000)
}

fn square_microns(value: i64) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.unsigned_abs();
    format!("{sign}{}.{:06}", magnitude / 1_000_000, magnitude % 1_000_000)
}

// Reading

pub fn read(path: &Path) -> Result<Vec<Macro>> {
    std::fs::metadata(path).map_err(|source| Error::Io {
        path: path.into(),
        source,
    })?;
    let parsed = panic::catch_unwind(AssertUnwindSafe(|| LefLibrary::open(path)));
    let library = match parsed {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => return Err(lef_error(path, describe(&error))),
        Err(payload) => {
            let text = payload
                .downcast_ref::<&str>()
                .map(|s| s.to_string())
                .or_else(|| payload.downcast_ref::<String>().cloned())
                .unwrap_or_default();
            return Err(lef_error(path, format!("lef21 panicked: {text}")));
        }
    };
    library
        .macros
        .iter()
        .map(|item| decode_macro(item).map_err(|e| lef_error(path, e)))
        .collect()
}

fn lef_error(path: &Path, message: String) -> Error {
    Error::Lef {
        path: PathBuf::from(path),
        message,
    }
}

fn describe(error: &LefError) -> String {
    match error {
        LefError::Lex {
            next_char: Some(found),
            line,
            ..
        } => format!("line {line}: no LEF word begins with {found:?}"),
        LefError::Lex { line, .. } => format!("line {line}: the file ends inside a word"),
        LefError::Parse {
            tp, token, line_num, ..
        } => {
            format!("line {line_num}: {}", parse_problem(&format!("{tp:?}"), token))
        }
        LefError::Boxed(inner) => inner.to_string(),
        LefError::Str(text) => text.clone(),
    }
}

/// lef21 keeps its parse error kinds in a private module, so they are told apart
/// by their Debug text. `token` is the word after the parser's position, or "EOF".
fn parse_problem(kind: &str, token: &str) -> String {
    let expected = if let Some(rest) = kind.strip_prefix("InvalidToken { expected: ") {
        match rest.trim_end_matches(" }") {
            "Name" => "a name".to_string(),
            "Number" => "a number".to_string(),
            "SemiColon" => "a semicolon".to_string(),
            "StringLiteral" => "a quoted string".to_string(),
            _ => "another kind of word".to_string(),
        }
    } else if let Some(rest) = kind.strip_prefix("RequiredWord { expected: ") {
        format!("the word {}", rest.trim_end_matches(" }").trim_matches('"'))
    } else if kind == "InvalidKey" {
        "a keyword that fits here".to_string()
    } else if kind == "InvalidValue" {
        "a valid value".to_string()
    } else if kind == "Unsupported" {
        return format!("lef21 does not read the statement near '{token}'");
    } else {
        return format!("the text near '{token}' cannot be read");
    };
    if token == "EOF" {
        format!("the file ends where {expected} was expected")
    } else {
        format!("{expected} was expected near '{token}'")
    }
}

fn decode_macro(item: &LefMacro) -> std::result::Result<Macro, String> {
    let context = |message: String| format!("macro {}: {message}", item.name);
    let class = match &item.class {
        None => String::new(),
        Some(LefMacroClass::Core { tp: None }) => "CORE".into(),
        Some(LefMacroClass::Core { tp: Some(kind) }) => format!("CORE {kind}"),
        Some(LefMacroClass::Block { tp: None }) => "BLOCK".into(),
        Some(LefMacroClass::Block { tp: Some(kind) }) => format!("BLOCK {kind}"),
        Some(LefMacroClass::Pad { tp: None }) => "PAD".into(),
        Some(LefMacroClass::Pad { tp: Some(kind) }) => format!("PAD {kind}"),
        Some(LefMacroClass::EndCap { tp }) => format!("ENDCAP {tp}"),
        Some(LefMacroClass::Ring) => "RING".into(),
        Some(LefMacroClass::Cover { bump: false }) => "COVER".into(),
        Some(LefMacroClass::Cover { bump: true }) => "COVER BUMP".into(),
    };
    let size = match &item.size {
        Some((width, height)) => (
            nanometres(width).map_err(context)?,
            nanometres(height).map_err(context)?,
        ),
        None => (0, 0),
    };
    let symmetry = item
        .symmetry
        .iter()
        .flatten()
        .map(|s| s.to_string())
        .collect::<Vec<_>>()
        .join(" ");

    let mut pins = Vec::with_capacity(item.pins.len());
    for pin in &item.pins {
        let direction = match pin.direction {
            Some(LefPinDirection::Input) => Direction::Input,
            Some(LefPinDirection::Output { .. }) => Direction::Output,
            Some(LefPinDirection::Inout) | Some(LefPinDirection::FeedThru) | None => Direction::Inout,
        };
        let use_ = match pin.use_ {
            Some(LefPinUse::Power) => PinUse::Power,
            Some(LefPinUse::Ground) => PinUse::Ground,
            _ => PinUse::Signal,
        };
        let mut shapes = Vec::new();
        for port in &pin.ports {
            for layer in &port.layers {
                decode_layer(layer, &mut shapes).map_err(|e| context(format!("pin {}: {e}", pin.name)))?;
            }
        }
        let area = |key: &str| antenna_area(pin, key).map_err(|e| context(format!("pin {}: {e}", pin.name)));
        pins.push(Pin {
            name: pin.name.clone(),
            direction,
            use_,
            shape_abutment: pin.shape == Some(LefPinShape::Abutment),
            gate_area: area("ANTENNAGATEAREA")?,
            diff_area: area("ANTENNADIFFAREA")?,
            shapes,
        });
    }

    let mut obs = Vec::new();
    for layer in &item.obs {
        decode_layer(layer, &mut obs).map_err(|e| context(format!("OBS: {e}")))?;
    }

    Ok(Macro {
        name: item.name.clone(),
        class,
        size,
        site: item.site.clone().unwrap_or_default(),
        symmetry,
        pins,
        obs,
    })
}

/// The pin's area statement `key` without a LAYER, in square nanometres.
///
/// lef21 keeps the fields of an antenna statement private, so they are read back
/// through its Serialize.
fn antenna_area(pin: &LefPin, key: &str) -> std::result::Result<Option<i64>, String> {
    for attr in &pin.antenna_attrs {
        let fields = toml::Value::try_from(attr).map_err(|e| format!("{key}: {e}"))?;
        let found = fields.get("key").and_then(toml::Value::as_str);
        if !found.is_some_and(|name| name.eq_ignore_ascii_case(key)) || fields.get("layer").is_some() {
            continue;
        }
        let value = match fields.get("val") {
            Some(toml::Value::String(text)) => text
                .parse::<LefDecimal>()
                .map_err(|_| format!("{key} {text} is not a number"))?,
            Some(toml::Value::Float(number)) => {
                LefDecimal::try_from(*number).map_err(|_| format!("{key} {number} is not a number"))?
            }
            Some(toml::Value::Integer(number)) => LefDecimal::from(*number),
            _ => return Err(format!("{key} has no value")),
        };
        let scaled = value
            .checked_mul(LefDecimal::from(1_000_000))
            .ok_or_else(|| format!("{key} {value} is out of range"))?
            .round();
        return i64::try_from(scaled)
            .map(Some)
            .map_err(|_| format!("{key} {value} is out of range"));
    }
    Ok(None)
}

/// Rectangles of one LAYER statement. Polygons are split into rectangles;
/// paths and vias are not expected in a cell abstract.
fn decode_layer(geometries: &LefLayerGeometries, shapes: &mut Vec<(Layer, Rect)>) -> std::result::Result<(), String> {
    let layer = Layer::drawing(&geometries.layer_name).map_err(|e| e.to_string())?;
    if let Some(via) = geometries.vias.first() {
        return Err(format!("via {} on {} is not supported", via.via_name, layer));
    }
    for geometry in &geometries.geometries {
        match geometry {
            LefGeometry::Shape(LefShape::Rect(a, b)) => {
                let rect = Rect::new(
                    nanometres(&a.x)?,
                    nanometres(&a.y)?,
                    nanometres(&b.x)?,
                    nanometres(&b.y)?,
                );
                shapes.push((layer, rect));
            }
            LefGeometry::Shape(LefShape::Polygon(points)) => {
                let points = points
                    .iter()
                    .map(|p| Ok(Point::new(nanometres(&p.x)?, nanometres(&p.y)?)))
                    .collect::<std::result::Result<Vec<_>, String>>()?;
                let region = Region::from_polygons(&[Polygon::new(points)]);
                shapes.extend(region.rects().iter().map(|&rect| (layer, rect)));
            }
            LefGeometry::Shape(LefShape::Path(_)) => {
                return Err(format!("PATH on {layer} is not supported"));
            }
            LefGeometry::Iterate { .. } => {
                return Err(format!("ITERATE on {layer} is not supported"));
            }
        }
    }
    Ok(())
}

fn nanometres(value: &LefDecimal) -> std::result::Result<Coord, String> {
    let scaled = value
        .checked_mul(LefDecimal::from(1000))
        .ok_or_else(|| format!("number {value} is out of range"))?
        .round();
    i64::try_from(scaled).map_err(|_| format!("number {value} is out of range"))
}
