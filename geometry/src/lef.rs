// ------------------------------------------------------------------------------
// lef.rs   site and macro LEF through lef21
// ------------------------------------------------------------------------------

use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinAntennaAttr, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSiteClass,
    LefSymmetry, LefUnits,
};

use crate::antenna::{self, PinAntenna};
use crate::cell::{Cell, Direction, PinUse, Shape};
use crate::error::GeometryError;
use crate::layer::{self, Layer};
use crate::shape::Rect;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Site {
    pub name: String,
    pub class: String,
    pub symmetry: String,
    pub width: i64,
    pub height: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PinSummary {
    pub name: String,
    pub direction: Option<String>,
    pub usage: Option<String>,
    pub shapes: Vec<(Layer, Rect)>,
    // ANTENNAGATEAREA and ANTENNADIFFAREA, nm2
    pub gate_area: Option<i64>,
    pub diffusion_area: Option<i64>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MacroSummary {
    pub name: String,
    pub class: Option<String>,
    pub width: i64,
    pub height: i64,
    pub site: Option<String>,
    pub symmetry: Vec<String>,
    pub pins: Vec<PinSummary>,
    pub obstructions: Vec<(Layer, Rect)>,
}

// ------------------------------------------------------------------------------
// Units
// ------------------------------------------------------------------------------

// Database units, as the kit's LEF
const DBU_PER_MICRON: u32 = 1000;

fn microns(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3)
}

fn nanometres(value: &LefDecimal) -> Result<i64, String> {
    let scaled = value * LefDecimal::from(1000);
    if !scaled.fract().is_zero() {
        return Err(format!("{value} um is not a whole number of nanometres"));
    }
    i64::try_from(scaled).map_err(|_| format!("{value} um is out of range"))
}

// Areas in um2 to six places, as the kit's LEF, which is exact from nm2
fn square_microns(square_nanometres: i64) -> LefDecimal {
    LefDecimal::new(square_nanometres, 6)
}

fn square_nanometres(value: &LefDecimal) -> Result<i64, String> {
    let scaled = value * LefDecimal::from(1_000_000);
    if !scaled.fract().is_zero() || scaled <= LefDecimal::ZERO {
        return Err(format!("{value} um2 is not a whole, positive number of nm2"));
    }
    i64::try_from(scaled).map_err(|_| format!("{value} um2 is out of range"))
}

fn header() -> LefLibrary {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(57, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits { database_microns: Some(LefDbuPerMicron(DBU_PER_MICRON)), ..Default::default() });
    library
}

// lef21 3.0.0-pre.2 ends the MACRO and SITE lines and a site's END line with a
// semicolon, which LEF does not allow, and writes a site's class as "CORE;", which
// its own reader takes for one word. Both are mended here, every closing semicolon
// gets one blank before it, and the file is read back to prove that it holds the
// library that was meant.
fn repaired(text: &str) -> String {
    let mut lines = Vec::new();
    for line in text.lines() {
        let mut line = line.trim_end().to_string();
        if let Some(body) = line.strip_suffix(';') {
            line = format!("{} ;", body.trim_end());
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let top_level = !line.starts_with(char::is_whitespace);
        match words.as_slice() {
            [key @ ("MACRO" | "SITE" | "END"), name, ";"] if top_level => lines.push(format!("{key} {name}")),
            _ => lines.push(line.clone()),
        }
    }
    lines.join("\n") + "\n"
}

// First line of every LEF
const GENERATED: &str = "# Written by the asterpad geometry core (asterpad-cells); rebuild with make views.\n";

fn save(path: &Path, library: &LefLibrary) -> Result<(), GeometryError> {
    let shown = path.display().to_string();
    let fail = |message: String| GeometryError::Lef { path: shown.clone(), message };
    let text = library.to_string().map_err(|error| fail(error.to_string()))?;
    std::fs::write(path, format!("{GENERATED}{}", repaired(&text)))
        .map_err(|error| GeometryError::Io { path: shown.clone(), message: error.to_string() })?;
    let read_back =
        LefLibrary::open(path).map_err(|error| fail(format!("lef21 cannot read the written file: {error}")))?;
    if read_back != *library {
        return Err(fail("lef21 reads the written file back as a different library".to_string()));
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// Names of the kit's technology LEF
// ------------------------------------------------------------------------------

const GATE_AREA: &str      = "ANTENNAGATEAREA";
const DIFFUSION_AREA: &str = "ANTENNADIFFAREA";

// Pin layers by routing name
fn lef_layer(layer: Layer) -> Option<&'static str> {
    layer.lef_name().or_else(|| {
        layer::ALL
            .iter()
            .find(|drawn| drawn.pin() == Some(layer) || drawn.label() == Some(layer))
            .and_then(|drawn| drawn.lef_name())
    })
}

fn symmetries(text: &str) -> Result<Vec<LefSymmetry>, String> {
    text.split_whitespace()
        .map(|word| match word {
            "X" => Ok(LefSymmetry::X),
            "Y" => Ok(LefSymmetry::Y),
            "R90" => Ok(LefSymmetry::R90),
            other => Err(format!("symmetry {other:?} is none of X, Y and R90")),
        })
        .collect()
}

fn macro_class(text: &str) -> Result<LefMacroClass, String> {
    use lef21::{LefBlockClassType as Block, LefCoreClassType as Core, LefEndCapClassType as EndCap};
    let words: Vec<&str> = text.split_whitespace().collect();
    let class = match words.as_slice() {
        ["CORE"] => LefMacroClass::Core { tp: None },
        ["CORE", "FEEDTHRU"] => LefMacroClass::Core { tp: Some(Core::FeedThru) },
        ["CORE", "TIEHIGH"] => LefMacroClass::Core { tp: Some(Core::TieHigh) },
        ["CORE", "TIELOW"] => LefMacroClass::Core { tp: Some(Core::TieLow) },
        ["CORE", "SPACER"] => LefMacroClass::Core { tp: Some(Core::Spacer) },
        ["CORE", "ANTENNACELL"] => LefMacroClass::Core { tp: Some(Core::AntennaCell) },
        ["CORE", "WELLTAP"] => LefMacroClass::Core { tp: Some(Core::WellTap) },
        ["BLOCK"] => LefMacroClass::Block { tp: None },
        ["BLOCK", "BLACKBOX"] => LefMacroClass::Block { tp: Some(Block::BlackBox) },
        ["BLOCK", "SOFT"] => LefMacroClass::Block { tp: Some(Block::Soft) },
        ["ENDCAP", "PRE"] => LefMacroClass::EndCap { tp: EndCap::Pre },
        ["ENDCAP", "POST"] => LefMacroClass::EndCap { tp: EndCap::Post },
        _ => return Err(format!("macro class {text:?} is not one this writer knows")),
    };
    Ok(class)
}

fn site_class(text: &str) -> Result<LefSiteClass, String> {
    match text {
        "CORE" => Ok(LefSiteClass::Core),
        "PAD" => Ok(LefSiteClass::Pad),
        other => Err(format!("site class {other:?} is neither CORE nor PAD")),
    }
}

// ------------------------------------------------------------------------------
// Writers
// ------------------------------------------------------------------------------

pub fn write_sites(path: &Path, sites: &[Site]) -> Result<(), GeometryError> {
    let shown = path.display().to_string();
    let fail = |message: String| GeometryError::Lef { path: shown.clone(), message };
    let mut library = header();
    for site in sites {
        if site.width <= 0 || site.height <= 0 {
            return Err(fail(format!("site {} has no area", site.name)));
        }
        library.sites.push(LefSite {
            name: site.name.clone(),
            class: site_class(&site.class).map_err(&fail)?,
            size: (microns(site.width), microns(site.height)),
            symmetry: Some(symmetries(&site.symmetry).map_err(&fail)?),
            row_pattern: None,
        });
    }
    save(path, &library)
}

// Shapes by layer, first-seen order
fn layer_geometries(shapes: &[Shape]) -> Result<Vec<LefLayerGeometries>, String> {
    let mut groups: Vec<LefLayerGeometries> = Vec::new();
    for shape in shapes {
        let name = lef_layer(shape.layer)
            .ok_or_else(|| format!("layer {} has no name in the technology LEF", shape.layer.name))?;
        let rect = LefGeometry::Shape(LefShape::Rect(
            LefPoint::new(microns(shape.rect.left), microns(shape.rect.bottom)),
            LefPoint::new(microns(shape.rect.right), microns(shape.rect.top)),
        ));
        match groups.iter_mut().find(|group| group.layer_name == name) {
            Some(group) => group.geometries.push(rect),
            None => groups.push(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: vec![rect],
                ..Default::default()
            }),
        }
    }
    Ok(groups)
}

// Only areas that the pin has are written, as in the kit's libraries.
fn antenna_attributes(areas: &PinAntenna) -> Vec<LefPinAntennaAttr> {
    [(GATE_AREA, areas.gate_area), (DIFFUSION_AREA, areas.diffusion_area)]
        .into_iter()
        .filter(|(_, area)| *area > 0)
        .map(|(key, area)| LefPinAntennaAttr { key: key.to_string(), val: square_microns(area), layer: None })
        .collect()
}

fn lef_macro(cell: &Cell) -> Result<LefMacro, String> {
    let view = cell.abstract_view.as_ref().ok_or("the cell has no abstract")?;
    if cell.boundary.left != 0 || cell.boundary.bottom != 0 || cell.boundary.is_empty() {
        return Err(format!("the boundary {:?} must start at the origin and have area", cell.boundary));
    }
    let mut found = LefMacro::new(cell.name.clone());
    found.class = Some(macro_class(&view.class)?);
    found.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: None, orient: None });
    found.origin = Some(LefPoint::new(microns(0), microns(0)));
    found.size = Some((microns(cell.width()), microns(cell.height())));
    found.symmetry = Some(symmetries(&view.symmetry)?);
    found.site = Some(view.site.clone());
    for pin in &view.pins {
        if pin.shapes.is_empty() {
            return Err(format!("pin {} has no shapes", pin.name));
        }
        found.pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort { class: None, layers: layer_geometries(&pin.shapes)? }],
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::OutputTristate => LefPinDirection::Output { tristate: true },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }
    for (name, areas) in antenna::areas(cell, &view.pins)? {
        if let Some(pin) = found.pins.iter_mut().find(|pin| pin.name == name) {
            pin.antenna_attrs = antenna_attributes(&areas);
        }
    }
    found.obs = layer_geometries(&view.obstructions)?;
    Ok(found)
}

pub fn write_macros(path: &Path, cells: &[&Cell]) -> Result<(), GeometryError> {
    let mut library = header();
    for cell in cells {
        library
            .macros
            .push(lef_macro(cell).map_err(|message| GeometryError::Cell(format!("{}: LEF: {message}", cell.name)))?);
    }
    save(path, &library)
}

// ------------------------------------------------------------------------------
// Reader
// ------------------------------------------------------------------------------

fn summary_shapes(groups: &[LefLayerGeometries]) -> Result<Vec<(Layer, Rect)>, String> {
    let mut shapes = Vec::new();
    for group in groups {
        let found = Layer::by_name(&group.layer_name)
            .filter(|candidate| candidate.lef_name().is_some())
            .ok_or_else(|| format!("layer {} is not a layer of the kit's technology LEF", group.layer_name))?;
        if !group.vias.is_empty() {
            return Err(format!("vias on layer {} are not read", group.layer_name));
        }
        for geometry in &group.geometries {
            let LefGeometry::Shape(LefShape::Rect(first, second)) = geometry else {
                return Err(format!("a shape on layer {} is not a rectangle", group.layer_name));
            };
            shapes.push((
                found,
                Rect::new(nanometres(&first.x)?, nanometres(&first.y)?, nanometres(&second.x)?, nanometres(&second.y)?),
            ));
        }
    }
    Ok(shapes)
}

// Gate and diffusion area of a pin, each given at most once and for no layer
fn summary_antenna(attributes: &[LefPinAntennaAttr]) -> Result<(Option<i64>, Option<i64>), String> {
    let (mut gate, mut diffusion) = (None, None);
    for attribute in attributes {
        let slot = match attribute.key.as_str() {
            GATE_AREA => &mut gate,
            DIFFUSION_AREA => &mut diffusion,
            other => return Err(format!("{other} is not read")),
        };
        if attribute.layer.is_some() {
            return Err(format!("{} for one layer is not read", attribute.key));
        }
        if slot.is_some() {
            return Err(format!("{} is given twice", attribute.key));
        }
        *slot = Some(square_nanometres(&attribute.val)?);
    }
    Ok((gate, diffusion))
}

fn class_text(class: &LefMacroClass) -> String {
    let words = match class {
        LefMacroClass::Core { tp } => {
            vec!["CORE".to_string(), tp.as_ref().map(ToString::to_string).unwrap_or_default()]
        }
        LefMacroClass::Block { tp } => {
            vec!["BLOCK".to_string(), tp.as_ref().map(ToString::to_string).unwrap_or_default()]
        }
        LefMacroClass::Pad { tp } => vec!["PAD".to_string(), tp.as_ref().map(ToString::to_string).unwrap_or_default()],
        LefMacroClass::EndCap { tp } => vec!["ENDCAP".to_string(), tp.to_string()],
        LefMacroClass::Ring => vec!["RING".to_string()],
        LefMacroClass::Cover { bump } => {
            vec!["COVER".to_string(), if *bump { "BUMP".to_string() } else { String::new() }]
        }
    };
    words.into_iter().filter(|word| !word.is_empty()).collect::<Vec<_>>().join(" ")
}

fn summary(found: &LefMacro) -> Result<MacroSummary, String> {
    let (width, height) = found.size.as_ref().ok_or("no SIZE")?;
    let mut pins = Vec::new();
    for pin in &found.pins {
        let mut shapes = Vec::new();
        for port in &pin.ports {
            shapes.extend(summary_shapes(&port.layers).map_err(|message| format!("pin {}: {message}", pin.name))?);
        }
        let (gate_area, diffusion_area) =
            summary_antenna(&pin.antenna_attrs).map_err(|message| format!("pin {}: {message}", pin.name))?;
        pins.push(PinSummary {
            name: pin.name.clone(),
            direction: pin.direction.as_ref().map(ToString::to_string),
            usage: pin.use_.as_ref().map(ToString::to_string),
            shapes,
            gate_area,
            diffusion_area,
        });
    }
    Ok(MacroSummary {
        name: found.name.clone(),
        class: found.class.as_ref().map(class_text),
        width: nanometres(width)?,
        height: nanometres(height)?,
        site: found.site.clone(),
        symmetry: found.symmetry.iter().flatten().map(ToString::to_string).collect(),
        pins,
        obstructions: summary_shapes(&found.obs).map_err(|message| format!("OBS: {message}"))?,
    })
}

pub fn read_macros(path: &Path) -> Result<Vec<MacroSummary>, GeometryError> {
    let shown = path.display().to_string();
    if !path.exists() {
        return Err(GeometryError::Io { path: shown, message: "no such file".to_string() });
    }
    let library = LefLibrary::open(path).map_err(|error| GeometryError::Lef {
        path: shown.clone(),
        message: format!("lef21 could not read it: {error}"),
    })?;
    library
        .macros
        .iter()
        .map(|found| {
            summary(found).map_err(|message| GeometryError::Lef {
                path: shown.clone(),
                message: format!("{}: {message}", found.name),
            })
        })
        .collect()
}
