//! Timing arcs and pin capacitances as the Liberty writer takes them.

use crate::cell::Edge;
use anyhow::{bail, ensure, Result};

/// What an arc times. The Liberty writer takes every role, and the constraint
/// and pulse-width arcs are measured as their benches land (signoff/pending).
#[allow(dead_code)]
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Role {
    Delay,
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

/// The quantity held by one table of an arc, named as in Liberty.
#[allow(dead_code)]
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Quantity {
    CellRise,
    RiseTransition,
    CellFall,
    FallTransition,
    RiseConstraint,
    FallConstraint,
}

impl Quantity {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Quantity::CellRise => "cell_rise",
            Quantity::RiseTransition => "rise_transition",
            Quantity::CellFall => "cell_fall",
            Quantity::FallTransition => "fall_transition",
            Quantity::RiseConstraint => "rise_constraint",
            Quantity::FallConstraint => "fall_constraint",
        }
    }

    /// rise_constraint times a rising constrained pin, fall_constraint a falling one.
    pub fn constraint_of(edge: Edge) -> Quantity {
        match edge {
            Edge::Rise => Quantity::RiseConstraint,
            Edge::Fall => Quantity::FallConstraint,
        }
    }

    fn is_constraint(self) -> bool {
        matches!(self, Quantity::RiseConstraint | Quantity::FallConstraint)
    }
}

/// One Liberty timing group. Delay tables are indexed by the related pin's input
/// transition and the output load; constraint tables by the constrained and the
/// related pin's transition. Times in the header's time unit, loads in its
/// capacitance unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin: String,
    pub related_pin: String,
    pub role: Role,
    /// edge of the related pin the arc is timed from; none for a combinational arc
    pub related_edge: Option<Edge>,
    /// none for a constraint
    pub timing_sense: Option<&'static str>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// rows along index_1, columns along index_2
    pub tables: Vec<(Quantity, Vec<Vec<f64>>)>,
}

impl Arc {
    /// Liberty timing_type of the arc.
    pub fn timing_type(&self) -> Result<&'static str> {
        let edge = self.related_edge;
        Ok(match (self.role, edge) {
            (Role::Delay, None) => "combinational",
            (Role::Delay, Some(Edge::Rise)) => "rising_edge",
            (Role::Delay, Some(Edge::Fall)) => "falling_edge",
            (Role::Setup, Some(Edge::Rise)) => "setup_rising",
            (Role::Setup, Some(Edge::Fall)) => "setup_falling",
            (Role::Hold, Some(Edge::Rise)) => "hold_rising",
            (Role::Hold, Some(Edge::Fall)) => "hold_falling",
            (Role::Recovery, Some(Edge::Rise)) => "recovery_rising",
            (Role::Recovery, Some(Edge::Fall)) => "recovery_falling",
            (Role::Removal, Some(Edge::Rise)) => "removal_rising",
            (Role::Removal, Some(Edge::Fall)) => "removal_falling",
            (Role::PulseWidth, _) => "min_pulse_width",
            (role, None) => bail!("a {role:?} arc of {} needs the edge of {}", self.pin, self.related_pin),
        })
    }

    /// Liberty variables of index_1 and index_2.
    pub fn variables(&self) -> (&'static str, &'static str) {
        match self.role {
            Role::Delay => ("input_net_transition", "total_output_net_capacitance"),
            _ => ("constrained_pin_transition", "related_pin_transition"),
        }
    }

    pub fn table(&self, quantity: Quantity) -> Option<&Vec<Vec<f64>>> {
        self.tables.iter().find(|(q, _)| *q == quantity).map(|(_, values)| values)
    }

    /// Every table is of the kind the role needs, appears once, and spans both indexes.
    pub fn check_shape(&self) -> Result<()> {
        let label = format!("{} from {}", self.pin, self.related_pin);
        ensure!(!self.tables.is_empty(), "{label} has no table");
        for (number, (quantity, values)) in self.tables.iter().enumerate() {
            let name = quantity.liberty_name();
            ensure!(
                quantity.is_constraint() == (self.role != Role::Delay),
                "{name} does not belong in a {:?} arc ({label})",
                self.role
            );
            ensure!(!self.tables[..number].iter().any(|(q, _)| q == quantity), "{name} of {label} is given twice");
            ensure!(
                values.len() == self.index_1.len(),
                "{name} of {label} has {} rows for {} points of index_1",
                values.len(),
                self.index_1.len()
            );
            for (row, columns) in values.iter().enumerate() {
                ensure!(
                    columns.len() == self.index_2.len(),
                    "{name} of {label}, row {row}, has {} values for {} points of index_2",
                    columns.len(),
                    self.index_2.len()
                );
            }
        }
        if self.role == Role::Delay {
            for quantity in [Quantity::CellRise, Quantity::RiseTransition, Quantity::CellFall, Quantity::FallTransition] {
                ensure!(self.table(quantity).is_some(), "{} of {label} is missing", quantity.liberty_name());
            }
        }
        Ok(())
    }
}

/// Charge over swing, in the header's capacitance unit.
#[derive(Debug, Clone, PartialEq)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

#[cfg(test)]
mod tests {
    use super::*;

    fn constraint_arc(role: Role, edge: Option<Edge>) -> Arc {
        Arc {
            pin: "D".into(),
            related_pin: "CLK".into(),
            role,
            related_edge: edge,
            timing_sense: None,
            index_1: vec![0.01, 0.1],
            index_2: vec![0.02, 0.2, 2.0],
            tables: vec![(Quantity::RiseConstraint, vec![vec![1.0; 3]; 2]), (Quantity::FallConstraint, vec![vec![2.0; 3]; 2])],
        }
    }

    #[test]
    fn timing_types_follow_role_and_edge() {
        assert_eq!(constraint_arc(Role::Setup, Some(Edge::Rise)).timing_type().unwrap(), "setup_rising");
        assert_eq!(constraint_arc(Role::Hold, Some(Edge::Fall)).timing_type().unwrap(), "hold_falling");
        assert_eq!(constraint_arc(Role::Removal, Some(Edge::Rise)).timing_type().unwrap(), "removal_rising");
        assert_eq!(constraint_arc(Role::PulseWidth, None).timing_type().unwrap(), "min_pulse_width");
        assert!(constraint_arc(Role::Setup, None).timing_type().is_err());
        let mut delay = constraint_arc(Role::Delay, None);
        assert_eq!(delay.timing_type().unwrap(), "combinational");
        delay.related_edge = Some(Edge::Fall);
        assert_eq!(delay.timing_type().unwrap(), "falling_edge");
        assert_eq!(delay.variables().1, "total_output_net_capacitance");
        assert_eq!(constraint_arc(Role::Setup, Some(Edge::Rise)).variables().0, "constrained_pin_transition");
    }

    #[test]
    fn tables_of_the_wrong_kind_size_or_twice_fail() {
        let good = constraint_arc(Role::Setup, Some(Edge::Rise));
        good.check_shape().unwrap();
        let mut delay = good.clone();
        delay.role = Role::Delay;
        assert!(delay.check_shape().unwrap_err().to_string().contains("does not belong"));
        let mut twice = good.clone();
        twice.tables[1].0 = Quantity::RiseConstraint;
        assert!(twice.check_shape().unwrap_err().to_string().contains("twice"));
        let mut short = good.clone();
        short.tables[0].1[1].pop();
        assert!(short.check_shape().is_err());
        let mut empty = good;
        empty.tables.clear();
        assert!(empty.check_shape().is_err());

        let mut delay = constraint_arc(Role::Delay, Some(Edge::Rise));
        delay.tables = [Quantity::CellRise, Quantity::RiseTransition, Quantity::CellFall, Quantity::FallTransition]
            .into_iter()
            .map(|q| (q, vec![vec![1.0; 3]; 2]))
            .collect();
        delay.check_shape().unwrap();
        delay.tables.remove(2);
        assert!(delay.check_shape().unwrap_err().to_string().contains("cell_fall of D from CLK is missing"));
    }
}
