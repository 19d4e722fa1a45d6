//! The cell template and its check against the kit's rule values.

use crate::rules::Rules;
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TemplateFile {
    pub kit: String,
    pub tracks: i64,
    pub track_pitch: f64,
    pub site: String,
    pub site_width: f64,
    pub rail_width: f64,
    pub m1_pin_tracks: [i64; 2],
    pub m2_pin_offset: f64,
    pub nwell_edge: f64,
    pub nwell_top: f64,
    pub psd_p_region: [f64; 2],
    pub psd_ring: [f64; 2],
    pub n_region: [f64; 2],
    pub p_region: [f64; 2],
    pub side_overhang_nwell: f64,
    pub side_overhang_psd: f64,
    pub side_overhang_psd_p_region: f64,
    pub guard_width: f64,
    pub sensitive_spacing: f64,
}

/// The template in nm.
#[derive(Debug, Clone)]
pub struct Template {
    pub kit: String,
    pub site: String,
    pub height: i64,
    pub pitch: i64,
    pub site_width: i64,
    pub rail_width: i64,
    pub m1_tracks: Vec<i64>,
    pub m2_offset: i64,
    pub nwell_edge: i64,
    pub nwell_top: i64,
    pub psd_p: (i64, i64),
    pub psd_ring: (i64, i64),
    pub n_region: (i64, i64),
    pub p_region: (i64, i64),
    pub overhang_nwell: i64,
    pub overhang_psd: i64,
    pub overhang_psd_p: i64,
    pub guard_width: i64,
    pub sensitive_spacing: i64,
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        Template::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Template, String> {
        let f: TemplateFile = toml::from_str(text).map_err(|e| e.to_string())?;
        let pitch = nm(f.track_pitch);
        let [first, last] = f.m1_pin_tracks;
        if first < 0 || last < first || last > f.tracks {
            return Err(format!("m1_pin_tracks {first}..{last} outside 0..{}", f.tracks));
        }
        let pair = |p: [f64; 2]| (nm(p[0]), nm(p[1]));
        Ok(Template {
            kit: f.kit,
            site: f.site,
            height: f.tracks * pitch,
            pitch,
            site_width: nm(f.site_width),
            rail_width: nm(f.rail_width),
            m1_tracks: (first..=last).map(|k| k * pitch).collect(),
            m2_offset: nm(f.m2_pin_offset),
            nwell_edge: nm(f.nwell_edge),
            nwell_top: nm(f.nwell_top),
            psd_p: pair(f.psd_p_region),
            psd_ring: pair(f.psd_ring),
            n_region: pair(f.n_region),
            p_region: pair(f.p_region),
            overhang_nwell: nm(f.side_overhang_nwell),
            overhang_psd: nm(f.side_overhang_psd),
            overhang_psd_p: nm(f.side_overhang_psd_p_region),
            guard_width: nm(f.guard_width),
            sensitive_spacing: nm(f.sensitive_spacing),
        })
    }

    /// Activ of the ptap1 ring (bottom, top) and of the ntap1 ring.
    pub fn ptap_ring(&self) -> (i64, i64) {
        (-self.guard_width / 2, self.guard_width / 2)
    }
    pub fn ntap_ring(&self) -> (i64, i64) {
        (self.height - self.guard_width / 2, self.height + self.guard_width / 2)
    }

    /// Metal1 wire width on the horizontal tracks, wide enough for a Via1 landing.
    pub fn m1_wire(&self, rules: &Rules) -> Result<i64, String> {
        Ok(rules.nm("M1_a")?.max(rules.nm("V1_a")? + 2 * rules.nm("V1_c")?))
    }

    pub fn m2_tracks(&self, width: i64) -> Vec<i64> {
        let mut x = self.m2_offset;
        let mut tracks = Vec::new();
        while x < width {
            tracks.push(x);
            x += self.site_width;
        }
        tracks
    }

    /// Every rule that the template breaks, each named; empty when clean.
    pub fn violations(&self, rules: &Rules) -> Result<Vec<String>, String> {
        let r = |k: &str| rules.nm(k);
        let mut bad = Vec::new();
        let mut need = |rule: &str, what: &str, have: i64, least: i64| {
            if have < least {
                bad.push(format!("{rule}: {what} is {} um, least {} um", um(have), um(least)));
            }
        };
        let ptap = self.ptap_ring();
        let ntap = self.ntap_ring();
        let (n_bottom, n_top) = self.n_region;
        let (p_bottom, p_top) = self.p_region;
        let wire = self.m1_wire(rules)?;

        need("Act.a", "guard ring width", self.guard_width, r("Act_a")?);
        need("Cnt.c", "guard ring width", self.guard_width, r("Cnt_a")? + 2 * r("Cnt_c")?);
        need("M1.c1", "rail width over the ring contacts", self.rail_width, r("Cnt_a")? + 2 * r("M1_c1")?);
        need("pSD.c1", "ring pSD below the ptap1 ring", ptap.0 - self.psd_ring.0, r("pSD_c1")?);
        need("pSD.c1", "ring pSD above the ptap1 ring", self.psd_ring.1 - ptap.1, r("pSD_c1")?);
        need("pSD.j", "n-channel region above the ring pSD", n_bottom - self.psd_ring.1, r("pSD_j")?);
        need("pSD.j", "p-region pSD above the n-channel region", self.psd_p.0 - n_top, r("pSD_j")?);
        need("pSD.d", "p-region pSD above the n-channel region", self.psd_p.0 - n_top, r("pSD_d")?);
        need("pSD.d", "n-channel region above the ring pSD", n_bottom - self.psd_ring.1, r("pSD_d")?);
        need("pSD.c", "p-region pSD below the p-channel region", p_bottom - self.psd_p.0, r("pSD_c")?);
        need("pSD.c", "p-region pSD above the p-channel region", self.psd_p.1 - p_top, r("pSD_c")?);
        need("pSD.i", "p-region pSD below the p-channel region", p_bottom - self.psd_p.0, r("pSD_i")?);
        need("pSD.i", "p-region pSD above the p-channel region", self.psd_p.1 - p_top, r("pSD_i")?);
        need("pSD.d1", "ntap1 ring above the p-region pSD", ntap.0 - self.psd_p.1, r("pSD_d1")?);
        need("Gat.c/Gat.d", "poly end cap below the n-channel region to the ptap1 ring",
            n_bottom - r("Gat_c")? - ptap.1, r("Gat_d")?);
        need("Gat.c/Gat.d", "poly end cap above the p-channel region to the ntap1 ring",
            ntap.0 - (p_top + r("Gat_c")?), r("Gat_d")?);
        need("NW.c", "NWell below the p-channel region", p_bottom - self.nwell_edge, r("NW_c")?);
        need("NW.d", "NWell above the n-channel region", self.nwell_edge - n_top, r("NW_d")?);
        need("NW.e", "NWell above the ntap1 ring", self.nwell_top - ntap.1, r("NW_e")?);
        need("NW.f", "NWell above the ptap1 ring", self.nwell_edge - ptap.1, r("NW_f")?);
        need("NW.e", "NWell past the cell side", self.overhang_nwell, r("NW_e")?);
        need("pSD.c1", "pSD past the cell side", self.overhang_psd, r("pSD_c1")?);
        need("pSD.c", "p-region pSD past the cell side to a p-channel Activ at half Act.b from it",
            self.overhang_psd_p + r("Act_b")? / 2, r("pSD_c")?);
        need("pSD.d1", "p-region pSD past the cell side to the tap's ntap1 fill",
            self.site_width / 2 - self.overhang_psd_p, r("pSD_d1")?);
        need("Act.a", "n-channel region height", n_top - n_bottom, r("Act_a")?);
        need("Act.a", "p-channel region height", p_top - p_bottom, r("Act_a")?);
        let rail_inner = (self.rail_width / 2, self.height - self.rail_width / 2);
        if let (Some(first), Some(last)) = (self.m1_tracks.first(), self.m1_tracks.last()) {
            need("M1.e", "first pin track to the VSS rail", first - wire / 2 - rail_inner.0, r("M1_e")?);
            need("M1.e", "last pin track to the VDD rail", rail_inner.1 - last - wire / 2, r("M1_e")?);
        }
        need("M1.b", "space between Metal1 tracks", self.pitch - wire, r("M1_b")?);
        need("M2.b", "space between Metal2 pin tracks", self.site_width - r("Mn_a")?, r("Mn_b")?);
        if self.m2_offset * 2 != self.site_width {
            bad.push("site: Metal2 pin tracks must lie on the site centres".into());
        }
        if self.sensitive_spacing <= 0 {
            bad.push("sensitive_spacing must be positive".into());
        }
        Ok(bad)
    }

    pub fn check(&self, rules: &Rules) -> Result<(), String> {
        if self.kit != crate::rules::KIT {
            return Err(format!("template is for kit {}, only {} is supported", self.kit, crate::rules::KIT));
        }
        let bad = self.violations(rules)?;
        if bad.is_empty() {
            Ok(())
        } else {
            Err(format!("template breaks the kit's rules:\n  {}", bad.join("\n  ")))
        }
    }
}

pub fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::rules::tests::kit_rules;

    const SHIPPED: &str = include_str!("../template/ectal12t.toml");

    fn with(key: &str, value: &str) -> Template {
        let mut found = false;
        let text: Vec<String> = SHIPPED
            .lines()
            .map(|line| {
                if line.split('=').next().map(str::trim) == Some(key) {
                    found = true;
                    format!("{key} = {value}")
                } else {
                    line.to_string()
                }
            })
            .collect();
        assert!(found, "no key {key}");
        Template::parse(&text.join("\n")).unwrap()
    }

    fn named(t: &Template, rule: &str) -> bool {
        t.violations(&kit_rules()).unwrap().iter().any(|v| v.starts_with(rule))
    }

    #[test]
    fn shipped_template_passes() {
        let t = Template::parse(SHIPPED).unwrap();
        t.check(&kit_rules()).unwrap();
        assert_eq!(t.height, 5040);
        assert_eq!(t.m1_tracks.first(), Some(&840));
        assert_eq!(t.m1_tracks.last(), Some(&4200));
    }

    #[test]
    fn psd_c_just_past() {
        // p-region pSD 0.175 above the p-channel region top, pSD.c 0.18
        assert!(!named(&with("p_region", "[2.83, 4.68]"), "pSD.c:"));
        assert!(named(&with("p_region", "[2.83, 4.685]"), "pSD.c:"));
    }

    #[test]
    fn psd_c_at_the_cell_side_just_past() {
        assert!(!named(&with("side_overhang_psd_p_region", "0.075"), "pSD.c:"));
        assert!(named(&with("side_overhang_psd_p_region", "0.07"), "pSD.c:"));
    }

    #[test]
    fn psd_i_just_past() {
        assert!(!named(&with("p_region", "[2.82, 4.56]"), "pSD.i"));
        assert!(named(&with("p_region", "[2.815, 4.56]"), "pSD.i"));
        assert!(named(&with("p_region", "[2.83, 4.565]"), "pSD.i"));
    }

    #[test]
    fn psd_j_just_past() {
        assert!(!named(&with("n_region", "[0.48, 2.22]"), "pSD.j"));
        assert!(named(&with("n_region", "[0.475, 2.21]"), "pSD.j"));
        assert!(named(&with("n_region", "[0.48, 2.225]"), "pSD.j"));
    }

    #[test]
    fn psd_d_just_past() {
        // pSD.d is 0.18, well inside pSD.j, so move the p-region pSD edge down to it
        assert!(!named(&with("psd_p_region", "[2.39, 4.86]"), "pSD.d:"));
        assert!(named(&with("psd_p_region", "[2.385, 4.86]"), "pSD.d:"));
    }

    #[test]
    fn poly_end_cap_just_past() {
        assert!(!named(&with("n_region", "[0.40, 2.21]"), "Gat.c/Gat.d"));
        assert!(named(&with("n_region", "[0.395, 2.21]"), "Gat.c/Gat.d"));
        assert!(named(&with("p_region", "[2.83, 4.645]"), "Gat.c/Gat.d"));
    }

    #[test]
    fn garbled_template_fails() {
        assert!(Template::parse("kit = \"ihp-sg13g2\"\ntracks = twelve\n").is_err());
        assert!(Template::parse(&SHIPPED.replace("guard_width", "guard_wide")).is_err());
    }

    #[test]
    fn other_kit_is_refused() {
        let t = with("kit", "\"nokit\"");
        let err = t.check(&kit_rules()).unwrap_err();
        assert!(err.contains("nokit"), "{err}");
    }
}
