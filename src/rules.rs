//! Rule values and layer numbers, read from the kit's KLayout DRC deck.

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";
const DECK: &str = "libs.tech/klayout/tech/drc/rule_decks";

#[derive(Debug, Clone)]
pub struct Rules {
    values: BTreeMap<String, serde_json::Value>,
    layers: BTreeMap<String, (i16, i16)>,
    rule_file: PathBuf,
    layer_file: PathBuf,
}

impl Rules {
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Rules, String> {
        if kit != KIT {
            return Err(format!("kit {kit} is not supported, only {KIT}"));
        }
        let deck = pdk_root.join(kit).join(DECK);
        Rules::from_files(
            &deck.join("sg13g2_tech_default.json"),
            &deck.join("layers_def.drc"),
        )
    }

    pub fn from_files(rule_file: &Path, layer_file: &Path) -> Result<Rules, String> {
        let text = fs::read_to_string(rule_file)
            .map_err(|e| format!("{}: cannot read: {e}", rule_file.display()))?;
        let json: serde_json::Value = serde_json::from_str(&text)
            .map_err(|e| format!("{}: not JSON: {e}", rule_file.display()))?;
        let values = json
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| format!("{}: key drc_rules missing", rule_file.display()))?
            .iter()
            .map(|(k, v)| (k.clone(), v.clone()))
            .collect();
        let layers = read_layers(layer_file)?;
        Ok(Rules {
            values,
            layers,
            rule_file: rule_file.to_path_buf(),
            layer_file: layer_file.to_path_buf(),
        })
    }

    /// A rule value in um, by the deck's key (Gat_a, Cnt_f, M1_b).
    pub fn um(&self, key: &str) -> Result<f64, String> {
        let file = self.rule_file.display();
        let value = self
            .values
            .get(key)
            .ok_or_else(|| format!("{file}: rule {key} missing"))?;
        match value.as_f64() {
            Some(v) if v.is_finite() && v >= 0.0 => Ok(v),
            _ => Err(format!("{file}: rule {key} is not a length: {value}")),
        }
    }

    /// A rule value in nm.
    pub fn nm(&self, key: &str) -> Result<i64, String> {
        Ok((self.um(key)? * 1000.0).round() as i64)
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16), String> {
        self.layers.get(name).copied().ok_or_else(|| {
            format!("{}: layer {name} missing", self.layer_file.display())
        })
    }
}

fn read_layers(path: &Path) -> Result<BTreeMap<String, (i16, i16)>, String> {
    let text = fs::read_to_string(path)
        .map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let mut layers = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let Some((name, call)) = line.split_once('=') else { continue };
        let call = call.trim();
        let args = ["get_polygons(", "labels("]
            .iter()
            .find_map(|head| call.strip_prefix(head));
        let Some(args) = args else { continue };
        let garbled = || format!("{}:{}: garbled layer line: {line}", path.display(), number + 1);
        let args = args.strip_suffix(')').ok_or_else(garbled)?;
        let (layer, datatype) = args.split_once(',').ok_or_else(garbled)?;
        let layer: i16 = layer.trim().parse().map_err(|_| garbled())?;
        let datatype: i16 = datatype.trim().parse().map_err(|_| garbled())?;
        layers.insert(name.trim().to_string(), (layer, datatype));
    }
    if layers.is_empty() {
        return Err(format!("{}: no layer definitions", path.display()));
    }
    Ok(layers)
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub fn kit_rules() -> Rules {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
        Rules::load(Path::new(&root), KIT).expect("kit rules")
    }

    fn scratch(name: &str, rules: &str, layers: &str) -> (PathBuf, PathBuf) {
        let dir = std::env::temp_dir().join(format!("ectal-rules-{}-{name}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let (r, l) = (dir.join("rules.json"), dir.join("layers.drc"));
        fs::write(&r, rules).unwrap();
        fs::write(&l, layers).unwrap();
        (r, l)
    }

    #[test]
    fn reads_the_kit() {
        let rules = kit_rules();
        assert_eq!(rules.nm("Gat_a").unwrap(), 130);
        assert_eq!(rules.nm("Cnt_f").unwrap(), 110);
        assert_eq!(rules.nm("M1_b").unwrap(), 180);
        assert_eq!(rules.layer("activ_drw").unwrap(), (1, 0));
        assert_eq!(rules.layer("metal1_text").unwrap(), (8, 25));
    }

    #[test]
    fn refuses_another_kit() {
        let err = Rules::load(Path::new("/nonexistent"), "nokit").unwrap_err();
        assert!(err.contains("nokit"), "{err}");
    }

    #[test]
    fn missing_file_is_named() {
        let err = Rules::from_files(Path::new("/nonexistent/r.json"), Path::new("/x")).unwrap_err();
        assert!(err.contains("/nonexistent/r.json"), "{err}");
    }

    #[test]
    fn missing_key_is_named() {
        let (r, l) = scratch("key", r#"{"drc_rules": {"Gat_a": 0.13}}"#, "activ_drw = get_polygons(1, 0)\n");
        let rules = Rules::from_files(&r, &l).unwrap();
        let err = rules.um("Cnt_f").unwrap_err();
        assert!(err.contains("Cnt_f") && err.contains("rules.json"), "{err}");
    }

    #[test]
    fn garbled_value_is_named() {
        let (r, l) = scratch("value", r#"{"drc_rules": {"Gat_a": "thin"}}"#, "activ_drw = get_polygons(1, 0)\n");
        let err = Rules::from_files(&r, &l).unwrap().um("Gat_a").unwrap_err();
        assert!(err.contains("Gat_a") && err.contains("thin"), "{err}");
    }

    #[test]
    fn garbled_json_fails() {
        let (r, l) = scratch("json", r#"{"drc_rules": {"Gat_a": 0.1"#, "activ_drw = get_polygons(1, 0)\n");
        let err = Rules::from_files(&r, &l).unwrap_err();
        assert!(err.contains("rules.json"), "{err}");
    }

    #[test]
    fn garbled_layer_line_is_named() {
        let (r, l) = scratch("layer", r#"{"drc_rules": {}}"#, "activ_drw = get_polygons(1, x)\n");
        let err = Rules::from_files(&r, &l).unwrap_err();
        assert!(err.contains("layers.drc:1"), "{err}");
    }

    #[test]
    fn missing_layer_is_named() {
        let (r, l) = scratch("nolayer", r#"{"drc_rules": {}}"#, "activ_drw = get_polygons(1, 0)\n");
        let err = Rules::from_files(&r, &l).unwrap().layer("via1_drw").unwrap_err();
        assert!(err.contains("via1_drw"), "{err}");
    }
}
