//! Lengths that the generator derives from the kit's rule values, in nm.

use crate::rules::Rules;

#[derive(Debug, Clone)]
pub struct Dims {
    pub grid: i64,
    pub cnt: i64,
    pub cnt_space: i64,
    pub activ_over_cnt: i64,
    pub cnt_to_gate: i64,
    pub poly_over_cnt: i64,
    pub poly_cnt_to_activ: i64,
    pub end_cap: i64,
    pub poly_space: i64,
    pub poly_width: i64,
    pub poly_to_activ: i64,
    pub activ_space: i64,
    pub activ_past_gate: i64,
    pub m1_space: i64,
    pub m1_endcap: i64,
    pub m1_over_cnt: i64,
    pub m1_width: i64,
    pub via: i64,
    pub via_space: i64,
    pub m1_over_via: i64,
    pub via_endcap: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    pub m2_over_via: i64,
    /// Least areas of Metal1 and Metal2, in nm2
    pub m1_area: i64,
    pub m2_area: i64,
}

impl Dims {
    pub fn from_rules(rules: &Rules) -> Result<Dims, String> {
        let r = |k: &str| rules.nm(k);
        Ok(Dims {
            grid: r("grid")?,
            cnt: r("Cnt_a")?,
            cnt_space: r("Cnt_b")?,
            activ_over_cnt: r("Cnt_c")?,
            cnt_to_gate: r("Cnt_f")?,
            poly_over_cnt: r("Cnt_d")?,
            poly_cnt_to_activ: r("Cnt_e")?,
            end_cap: r("Gat_c")?,
            poly_space: r("Gat_b")?,
            poly_width: r("Gat_a")?,
            poly_to_activ: r("Gat_d")?,
            activ_space: r("Act_b")?,
            activ_past_gate: r("Act_c")?,
            m1_space: r("M1_b")?,
            m1_endcap: r("M1_c1")?,
            m1_over_cnt: r("M1_c")?,
            m1_width: r("M1_a")?,
            via: r("V1_a")?,
            via_space: r("V1_b")?,
            m1_over_via: r("V1_c")?,
            via_endcap: r("V1_c1")?,
            m2_width: r("Mn_a")?,
            m2_space: r("Mn_b")?,
            m2_over_via: r("Mn_c")?,
            m1_area: (rules.um("M1_d")? * 1e6).round() as i64,
            m2_area: (rules.um("Mn_d")? * 1e6).round() as i64,
        })
    }

    /// Gate centre to the centre of a contact column beside it.
    pub fn contact_offset(&self, half_gate: i64) -> i64 {
        half_gate + self.cnt_to_gate + self.cnt / 2
    }

    /// Gate centre to the end of a contacted Activ.
    pub fn activ_end(&self, half_gate: i64) -> i64 {
        half_gate + self.cnt_to_gate + self.cnt + self.activ_over_cnt
    }

    /// Side of the poly pad under a gate contact.
    pub fn poly_pad(&self) -> i64 {
        self.cnt + 2 * self.poly_over_cnt
    }

    /// Width of Metal1 over a column of contacts.
    pub fn stack_width(&self) -> i64 {
        (self.cnt + 2 * self.m1_over_cnt).max(self.m1_width)
    }

    pub fn up(&self, nm: i64) -> i64 {
        (nm + self.grid - 1).div_euclid(self.grid) * self.grid
    }
}
