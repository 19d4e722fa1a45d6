//! The report of one cell's build, which the report check reads beside the GDS that it describes.

use crate::cell::Built;
use crate::place::Nearest;
use serde_json::{json, Value};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::Path;

pub fn digest(path: &Path) -> Result<String, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect())
}

fn nearest(found: Option<&Nearest>) -> Value {
    match found {
        Some(Nearest { nm, pair, nets: (a, b) }) => json!({"um": nm / 1000.0, "pair": pair, "nets": [a, b]}),
        None => Value::Null,
    }
}

fn nets(built: &Built, layer: &str) -> Vec<String> {
    let found: BTreeSet<&String> = built.shapes.on(layer).filter_map(|(_, net)| net.as_ref()).collect();
    found.into_iter().cloned().collect()
}

/// `gds` is the written layout with its digest, None for a placement alone.
pub fn report(built: &Built, site: i64, grid: i64, gds: Option<(&str, &str)>) -> Value {
    let placement = built.placement.as_ref();
    let sites = built.width / site;
    let stage = match (&built.routed, gds) {
        (Some(_), _) => "routed",
        (None, Some(_)) => "drawn",
        (None, None) => "placed",
    };
    let solves: Vec<Value> = placement
        .iter()
        .flat_map(|p| p.solves.iter())
        .chain(built.routed.iter().flat_map(|r| r.solves.iter()))
        .map(|s| {
            json!({
                "model": s.model,
                "role": s.role,
                "status": s.status,
                "variables": s.variables,
                "constraints": s.constraints,
                "deterministic_s": s.deterministic_time,
            })
        })
        .collect();
    json!({
        "cell": built.name,
        "stage": stage,
        "sites": sites,
        "sites_without_pairs": placement.map_or(sites, |p| p.width_without_pairs / site),
        "grid_nm": grid,
        "solves": solves,
        "nearest_in_model": nearest(placement.and_then(|p| p.nearest.as_ref())),
        "nearest_as_drawn": nearest(built.nearest.as_ref()),
        "orders_tried": built.orders,
        "routed_at_sites": built.routed.as_ref().map(|_| sites),
        "rounds": built.routed.as_ref().map(|r| r.rounds),
        "metal1_nets": nets(built, "metal1_drw"),
        "metal2_nets": nets(built, "metal2_drw"),
        "gds": gds.map(|(path, sha256)| json!({"path": path, "sha256": sha256})),
    })
}
