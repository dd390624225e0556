//! Device sizes shared by the generators.

use geom::{Coord, Rect};

use crate::tech::Tech;

/// Narrowest width that the kit's models cover for all four device kinds; difftap.2 allows 0.36 um.
pub const MODEL_MIN_WIDTH: Coord = 420;

/// Drawn width and length of one device, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Device {
    pub width: Coord,
    pub length: Coord,
}

impl Device {
    pub const SMALLEST: Device = Device::new(MODEL_MIN_WIDTH, 150);

    /// The nfet pull-down at its lowest leakage and mismatch spread. 0.175 um stays short of the
    /// models' 0.18 um bin edge, where ngspice's binning modes choose different bins. Each
    /// pull-down is drawn as PULL_DOWN_STACK such gates in series (see `stack_span`).
    pub const PULL_DOWN: Device = Device::new(MODEL_MIN_WIDTH, 175);

    /// The footer that holds on both model sets. The micro-binned models are binned by width
    /// and leave a footer almost no current at ss outside about 0.60 to 0.70 um (0.55 and
    /// 0.75 um miss), and none at all at 0.175 um long.
    pub const FOOTER: Device = Device::new(660, 150);

    pub const fn new(width: Coord, length: Coord) -> Device {
        Device { width, length }
    }
}

/// Gates in series that make one pull-down. In the sizing runs an off stack of two leaks less,
/// with a narrower spread under mismatch, than one gate; a single gate longer than 0.175 um
/// loses the short-channel rise of the nfet's threshold and leaks more.
pub const PULL_DOWN_STACK: Coord = 2;

/// Length along the row of one pull-down stack, from the first gate's edge to the last's: the
/// gates are poly.2 apart over an uncontacted diffusion node.
pub fn stack_span(device: Device, tech: &Tech) -> Coord {
    PULL_DOWN_STACK * device.length + (PULL_DOWN_STACK - 1) * tech.rule("poly.2")
}

/// Poly of the gates of one pull-down stack whose first gate starts at x0, each running from
/// y0 to y1.
pub fn stack_gates(device: Device, tech: &Tech, x0: Coord, y0: Coord, y1: Coord) -> Vec<Rect> {
    let pitch = device.length + tech.rule("poly.2");
    (0..PULL_DOWN_STACK)
        .map(|i| Rect::new(x0 + i * pitch, y0, x0 + i * pitch + device.length, y1))
        .collect()
}

/// Drawn sizes of the four devices of a DLS gate. Where a cell has two pull-ups or two
/// pull-downs, both take the one size.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GateSizes {
    pub header: Device,
    pub pull_up: Device,
    pub pull_down: Device,
    pub footer: Device,
}

impl GateSizes {
    pub fn named(&self) -> [(&'static str, Device); 4] {
        [
            ("header", self.header),
            ("pull-up", self.pull_up),
            ("pull-down", self.pull_down),
            ("footer", self.footer),
        ]
    }
}

#[derive(Debug)]
pub struct SizeError(pub String);

impl std::fmt::Display for SizeError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SizeError {}

/// Refuses a device under the models' and the kit's minimum, or off the grid.
pub fn check_drawable(name: &str, device: Device, tech: &Tech) -> Result<(), SizeError> {
    let min_width = tech.rule("difftap.2").max(MODEL_MIN_WIDTH);
    let min_length = tech.rule("poly.1a");
    if device.width < min_width || device.length < min_length {
        return Err(SizeError(format!(
            "{name} {}/{} nm is below the minimum",
            device.width, device.length
        )));
    }
    if device.width % (2 * tech.grid) != 0 || device.length % tech.grid != 0 {
        return Err(SizeError(format!(
            "{name} {}/{} nm is off the grid",
            device.width, device.length
        )));
    }
    Ok(())
}
