// ------------------------------------------------------------------------------
// antenna.rs   gate and diffusion area on each pin's net
// ------------------------------------------------------------------------------

use crate::cell::{Cell, Direction, Pin, PinUse};
use crate::layer::{self, Layer};
use crate::region::Region;
use crate::shape::Rect;

// Areas in nm2
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct PinAntenna {
    pub gate_area: i64,
    pub diffusion_area: i64,
}

// ------------------------------------------------------------------------------
// Conductors and contacts
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Plane {
    Poly,
    // Diffusion outside the gates
    SourceDrain,
    Metal(Layer),
}

const METALS: [Layer; 6] = [layer::LI1, layer::MET1, layer::MET2, layer::MET3, layer::MET4, layer::MET5];

// Cut layer and the two planes it joins. A licon on a tap joins no plane here,
// because a tap carries a supply and never a signal pin's net.
const CUTS: [(Layer, Plane, Plane); 7] = [
    (layer::LICON1, Plane::Metal(layer::LI1), Plane::Poly),
    (layer::LICON1, Plane::Metal(layer::LI1), Plane::SourceDrain),
    (layer::MCON, Plane::Metal(layer::LI1), Plane::Metal(layer::MET1)),
    (layer::VIA, Plane::Metal(layer::MET1), Plane::Metal(layer::MET2)),
    (layer::VIA2, Plane::Metal(layer::MET2), Plane::Metal(layer::MET3)),
    (layer::VIA3, Plane::Metal(layer::MET3), Plane::Metal(layer::MET4)),
    (layer::VIA4, Plane::Metal(layer::MET4), Plane::Metal(layer::MET5)),
];

// Overlap, or a shared edge of some length; a shared corner alone is no contact
fn touching(first: &Rect, second: &Rect) -> bool {
    let across = first.right.min(second.right) - first.left.max(second.left);
    let along = first.top.min(second.top) - first.bottom.max(second.bottom);
    (across > 0 && along >= 0) || (across >= 0 && along > 0)
}

fn root(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

fn join(parent: &mut [usize], first: usize, second: usize) {
    let (first, second) = (root(parent, first), root(parent, second));
    if first != second {
        parent[second.max(first)] = second.min(first);
    }
}

// Connected parts of a region
fn parts(region: &Region) -> Vec<Region> {
    let rects = region.rects();
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    for first in 0..rects.len() {
        for second in first + 1..rects.len() {
            if touching(&rects[first], &rects[second]) {
                join(&mut parent, first, second);
            }
        }
    }
    let mut groups: Vec<(usize, Vec<Rect>)> = Vec::new();
    for (index, rect) in rects.iter().enumerate() {
        let found = root(&mut parent, index);
        match groups.iter_mut().find(|(key, _)| *key == found) {
            Some((_, members)) => members.push(*rect),
            None => groups.push((found, vec![*rect])),
        }
    }
    groups.into_iter().map(|(_, members)| Region::new(&members)).collect()
}

fn overlaps_rect(region: &Region, rect: &Rect) -> bool {
    region.rects().iter().any(|part| part.intersection(rect).is_some())
}

// ------------------------------------------------------------------------------
// Nets of the drawing
// ------------------------------------------------------------------------------

struct Node {
    plane: Plane,
    region: Region,
}

struct Nets {
    nodes: Vec<Node>,
    parent: Vec<usize>,
    diffusion: Region,
}

impl Nets {
    fn new(cell: &Cell) -> Nets {
        let drawn = |layer: Layer| Region::new(&cell.shapes_on(layer).copied().collect::<Vec<_>>());
        let diffusion = drawn(layer::DIFF);
        let poly = drawn(layer::POLY);
        let mut planes = vec![(Plane::Poly, poly.clone()), (Plane::SourceDrain, diffusion.difference(&poly))];
        planes.extend(METALS.iter().map(|metal| (Plane::Metal(*metal), drawn(*metal))));

        let mut nodes = Vec::new();
        for (plane, region) in planes {
            nodes.extend(parts(&region).into_iter().map(|region| Node { plane, region }));
        }
        let mut parent: Vec<usize> = (0..nodes.len()).collect();
        for (cut_layer, upper, lower) in CUTS {
            for cut in cell.shapes_on(cut_layer) {
                let reached = |plane: Plane| {
                    nodes
                        .iter()
                        .enumerate()
                        .filter(|(_, node)| node.plane == plane && overlaps_rect(&node.region, cut))
                        .map(|(index, _)| index)
                        .collect::<Vec<_>>()
                };
                let (above, below) = (reached(upper), reached(lower));
                for first in &above {
                    for second in &below {
                        join(&mut parent, *first, *second);
                    }
                }
            }
        }
        Nets { nodes, parent, diffusion }
    }

    // The one net under every shape of a pin
    fn net_of(&mut self, pin: &Pin) -> Result<usize, String> {
        let mut found: Vec<usize> = Vec::new();
        for shape in &pin.shapes {
            if !METALS.contains(&shape.layer) {
                return Err(format!("pin {} has a shape on {}, which is no routing layer", pin.name, shape.layer.name));
            }
            let under: Vec<usize> = (0..self.nodes.len())
                .filter(|index| {
                    let node = &self.nodes[*index];
                    node.plane == Plane::Metal(shape.layer) && overlaps_rect(&node.region, &shape.rect)
                })
                .collect();
            if under.is_empty() {
                return Err(format!(
                    "pin {}: its {} shape {:?} lies on no drawn {}, so it has no net",
                    pin.name, shape.layer.name, shape.rect, shape.layer.name
                ));
            }
            for index in under {
                let net = root(&mut self.parent, index);
                if !found.contains(&net) {
                    found.push(net);
                }
            }
        }
        match found.as_slice() {
            [net] => Ok(*net),
            [] => Err(format!("pin {} has no shape", pin.name)),
            _ => Err(format!("pin {} lies on {} nets that the drawing does not join", pin.name, found.len())),
        }
    }

    fn areas(&mut self, net: usize) -> PinAntenna {
        let mut areas = PinAntenna::default();
        for index in 0..self.nodes.len() {
            if root(&mut self.parent, index) != net {
                continue;
            }
            let node = &self.nodes[index];
            match node.plane {
                Plane::Poly => areas.gate_area += node.region.intersection(&self.diffusion).area(),
                Plane::SourceDrain => areas.diffusion_area += node.region.area(),
                Plane::Metal(_) => {}
            }
        }
        areas
    }
}

// ------------------------------------------------------------------------------
// Pins
// ------------------------------------------------------------------------------

// Gate area is poly over diffusion on the pin's net, diffusion area the
// diffusion beside the gates on it, both traced through the drawn layers from
// the pin's shapes. An input must reach a gate and an output a diffusion.
pub fn areas(cell: &Cell, pins: &[Pin]) -> Result<Vec<(String, PinAntenna)>, String> {
    let signals: Vec<&Pin> = pins.iter().filter(|pin| pin.usage == PinUse::Signal).collect();
    if signals.is_empty() {
        return Ok(Vec::new());
    }
    if !cell.instances.is_empty() {
        return Err("antenna areas are traced in a flat cell only, and this one places instances".to_string());
    }
    let mut nets = Nets::new(cell);
    let mut found = Vec::new();
    for pin in signals {
        let net = nets.net_of(pin)?;
        let areas = nets.areas(net);
        let missing = match pin.direction {
            Direction::Input if areas.gate_area == 0 => Some("input pin drives no gate"),
            Direction::Output | Direction::OutputTristate if areas.diffusion_area == 0 => {
                Some("output pin reaches no source or drain diffusion")
            }
            Direction::Inout if areas == PinAntenna::default() => Some("pin reaches neither a gate nor a diffusion"),
            _ => None,
        };
        if let Some(message) = missing {
            return Err(format!("{message}: {} (antenna areas would be zero)", pin.name));
        }
        found.push((pin.name.clone(), areas));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(name: &str, direction: Direction, rect: Rect) -> Pin {
        Pin { name: name.to_string(), direction, usage: PinUse::Signal, shapes: vec![crate::Shape { layer: layer::LI1, rect }] }
    }

    // One 500 x 1000 gate, drain right of it, input contact above it
    fn device() -> Cell {
        let mut cell = Cell::new("antenna_device", Rect::new(0, 0, 3000, 3000));
        for (layer, rect) in [
            (layer::DIFF, Rect::new(0, 0, 1500, 1000)),
            (layer::POLY, Rect::new(500, -200, 1000, 1800)),
            (layer::LICON1, Rect::new(665, 1500, 835, 1670)),
            (layer::LI1, Rect::new(585, 1420, 915, 1750)),
            (layer::LICON1, Rect::new(1200, 400, 1370, 570)),
            (layer::LI1, Rect::new(1120, 320, 1450, 1000)),
        ] {
            cell.add(layer, rect).expect("on grid");
        }
        cell
    }

    fn input() -> Pin {
        pin("A", Direction::Input, Rect::new(585, 1420, 915, 1750))
    }

    fn output() -> Pin {
        pin("Y", Direction::Output, Rect::new(1120, 650, 1450, 1000))
    }

    #[test]
    fn gate_and_drain_of_one_device() {
        let found = areas(&device(), &[input(), output()]).expect("areas");
        assert_eq!(found[0], ("A".to_string(), PinAntenna { gate_area: 500 * 1000, diffusion_area: 0 }));
        assert_eq!(found[1], ("Y".to_string(), PinAntenna { gate_area: 0, diffusion_area: 500 * 1000 }));
    }

    #[test]
    fn edges_join_and_corners_do_not() {
        let square = Rect::new(0, 0, 10, 10);
        assert!(touching(&square, &Rect::new(10, 5, 20, 15)));
        assert!(touching(&square, &Rect::new(5, 10, 15, 20)));
        assert!(!touching(&square, &Rect::new(10, 10, 20, 20)));
        assert!(!touching(&square, &Rect::new(11, 0, 20, 10)));
    }

    // A strap that meets the input pad at a corner leaves a second gate off the
    // net, and one that shares an edge with the pad brings it on.
    #[test]
    fn a_second_gate_joins_only_along_an_edge() {
        let mut cell = device();
        for (layer, rect) in [
            (layer::POLY, Rect::new(2000, 1800, 2500, 2800)),
            (layer::DIFF, Rect::new(1800, 2000, 2700, 2600)),
            (layer::LICON1, Rect::new(2165, 2700, 2335, 2870)),
            (layer::LI1, Rect::new(2085, 2620, 2415, 2950)),
            (layer::LI1, Rect::new(2085, 1750, 2255, 2620)),
        ] {
            cell.add(layer, rect).expect("on grid");
        }
        let mut at_corner = cell.clone();
        at_corner.add(layer::LI1, Rect::new(915, 1750, 2085, 1920)).expect("on grid");
        let found = areas(&at_corner, &[input()]).expect("areas");
        assert_eq!(found[0].1.gate_area, 500 * 1000);

        cell.add(layer::LI1, Rect::new(915, 1580, 2255, 1750)).expect("on grid");
        let found = areas(&cell, &[input()]).expect("areas");
        assert_eq!(found[0].1.gate_area, 500 * 1000 + 500 * 600);
    }

    // A cut that only abuts the poly does not contact it.
    #[test]
    fn a_cut_beside_the_poly_makes_no_contact() {
        let mut cell = Cell::new("antenna_beside", Rect::new(0, 0, 3000, 3000));
        for (layer, rect) in [
            (layer::DIFF, Rect::new(0, 0, 1500, 1000)),
            (layer::POLY, Rect::new(500, -200, 1000, 1500)),
            (layer::LICON1, Rect::new(665, 1500, 835, 1670)),
            (layer::LI1, Rect::new(585, 1420, 915, 1750)),
        ] {
            cell.add(layer, rect).expect("on grid");
        }
        let error = areas(&cell, &[input()]).expect_err("no gate");
        assert!(error.contains("input pin drives no gate: A"), "{error}");
    }

    #[test]
    fn a_pin_off_the_drawing_has_no_net() {
        let stray = pin("A", Direction::Input, Rect::new(2500, 2500, 2670, 2670));
        let error = areas(&device(), &[stray]).expect_err("no net");
        assert!(error.contains("pin A") && error.contains("lies on no drawn li1"), "{error}");
    }

    #[test]
    fn an_input_without_a_gate_fails() {
        let mut cell = device();
        cell.shapes.retain(|shape| shape.layer != layer::POLY);
        let error = areas(&cell, &[input()]).expect_err("no gate");
        assert!(error.contains("input pin drives no gate: A"), "{error}");
    }

    #[test]
    fn an_output_without_a_diffusion_fails() {
        let mut cell = device();
        cell.shapes.retain(|shape| shape.rect != Rect::new(1200, 400, 1370, 570));
        let error = areas(&cell, &[output()]).expect_err("no diffusion");
        assert!(error.contains("output pin reaches no source or drain diffusion: Y"), "{error}");
    }

    #[test]
    fn a_pin_over_two_nets_fails() {
        let mut split = input();
        split.shapes.push(output().shapes[0].clone());
        let error = areas(&device(), &[split]).expect_err("two nets");
        assert!(error.contains("pin A lies on 2 nets"), "{error}");
    }

    #[test]
    fn a_signal_pin_on_a_well_fails() {
        let mut well = input();
        well.shapes[0].layer = layer::NWELL;
        let error = areas(&device(), &[well]).expect_err("well");
        assert!(error.contains("nwell, which is no routing layer"), "{error}");
    }

    #[test]
    fn a_cell_with_instances_fails() {
        let mut cell = device();
        cell.place("child", "other", crate::Point::new(0, 0), crate::Orientation::N);
        let error = areas(&cell, &[input()]).expect_err("instances");
        assert!(error.contains("flat cell"), "{error}");
    }

    #[test]
    fn supplies_alone_need_no_drawing() {
        let supply = Pin {
            name: "VPWR".to_string(),
            direction: Direction::Inout,
            usage: PinUse::Power,
            shapes: vec![crate::Shape { layer: layer::MET1, rect: Rect::new(0, 0, 10, 10) }],
        };
        assert_eq!(areas(&Cell::new("empty", Rect::new(0, 0, 10, 10)), &[supply]), Ok(Vec::new()));
    }
}
