//! Characterisation of the ipfold cells: decks, runs, measurement reading,
//! and the Liberty and Verilog views.

pub mod arcs;
pub mod corner;
pub mod deck;
pub mod latch;
pub mod library;
pub mod logic;
pub mod liberty;
pub mod measure;
pub mod netlist;
pub mod run;
pub mod views;
pub mod benches;
pub mod checks;
pub mod converter;
pub mod coupling;
pub mod document;
pub mod enable;
pub mod figures;
pub mod lookup;
pub mod margin;
pub mod mapping;
pub mod settings;
pub mod sheet;
