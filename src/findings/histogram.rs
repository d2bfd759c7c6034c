// Error-ratio histograms

use plotters::prelude::*;

/// Upper ends of the bins, each bin holding the ratios above the bin before
/// it and up to its own end. The last bin holds the misses, above 1.
pub const UPPER: [f64; 6] = [1e-4, 1e-3, 1e-2, 0.1, 0.5, 1.0];

pub const LABELS: [&str; 7] = ["up to 0.0001", "0.0001 to 0.001", "0.001 to 0.01", "0.01 to 0.1", "0.1 to 0.5", "0.5 to 1", "above 1"];

/// The count of ratios in each bin. A ratio that is not a number is refused,
/// because it stands for a failed measure.
pub fn bins(ratios: &[f64]) -> Result<[usize; 7], String> {
    let mut counts = [0usize; 7];
    for &ratio in ratios {
        if !ratio.is_finite() || ratio < 0.0 {
            return Err(format!("error ratio {} is not a number of zero or more", ratio));
        }
        let index = UPPER.iter().position(|&upper| ratio <= upper).unwrap_or(UPPER.len());
        counts[index] += 1;
    }
    Ok(counts)
}

/// The bins as lines of text with a bar of up to 40 characters.
pub fn text(counts: &[usize; 7]) -> String {
    let widest = counts.iter().copied().max().unwrap_or(0).max(1);
    let mut out = String::new();
    for (label, &count) in LABELS.iter().zip(counts) {
        out.push_str(&format!("{:<16} {:>6}  {}\n", label, count, "#".repeat((count * 40).div_ceil(widest))));
    }
    out
}

/// The bins as an SVG bar chart.
pub fn svg(title: &str, counts: &[usize; 7]) -> Result<String, String> {
    let mut out = String::new();
    {
        let root = SVGBackend::with_string(&mut out, (720, 400)).into_drawing_area();
        let fail = |e: &dyn std::fmt::Display| format!("SVG histogram {}: {}", title, e);
        root.fill(&WHITE).map_err(|e| fail(&e))?;
        let top = counts.iter().copied().max().unwrap_or(0).max(1) as u32;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 18))
            .margin(12)
            .x_label_area_size(40)
            .y_label_area_size(60)
            .build_cartesian_2d((0u32..(LABELS.len() as u32 - 1)).into_segmented(), 0u32..(top + top / 10 + 1))
            .map_err(|e| fail(&e))?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_desc("error ratio, |reduced - full| / max(2 ps, 5% of |full|)")
            .y_desc("figures")
            .x_label_formatter(&|value| match value {
                SegmentValue::CenterOf(index) => LABELS.get(*index as usize).copied().unwrap_or("").to_string(),
                _ => String::new(),
            })
            .draw()
            .map_err(|e| fail(&e))?;
        // Rectangles in bin order, because plotters' Histogram keeps its bars
        // in a hash map and writes them in another order on every run.
        let bars = counts.iter().enumerate().map(|(index, &count)| {
            let index = index as u32;
            let mut bar = Rectangle::new(
                [(SegmentValue::Exact(index), 0), (SegmentValue::Exact(index + 1), count as u32)],
                RGBColor(60, 110, 170).filled(),
            );
            bar.set_margin(0, 0, 6, 6);
            bar
        });
        chart.draw_series(bars).map_err(|e| fail(&e))?;
        root.present().map_err(|e| fail(&e))?;
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ratios_fall_in_their_bins_at_each_edge() {
        println!("ratios at and just past each bin's upper end, and a ratio that is not a number");
        let counts = bins(&[0.0, 1e-4, 1.0001e-4, 1e-3, 0.0100001, 0.1, 0.5000001, 1.0, 1.0000001]).unwrap();
        assert_eq!(counts, [2, 2, 0, 2, 0, 2, 1]);
        assert!(bins(&[f64::NAN]).is_err());
        assert!(bins(&[-0.1]).is_err());
    }

    #[test]
    fn text_and_svg_hold_every_bin() {
        println!("text bars and an SVG of seven bins");
        let counts = [3, 40, 7, 0, 0, 0, 1];
        let lines = text(&counts);
        assert_eq!(lines.lines().count(), 7);
        assert!(lines.lines().nth(1).unwrap().ends_with(&"#".repeat(40)));
        let picture = svg("buf_4", &counts).unwrap();
        assert!(picture.starts_with("<svg") && picture.contains("buf_4") && picture.contains("above 1"));
        assert_eq!(picture, svg("buf_4", &counts).unwrap(), "the same counts draw the same picture");
    }
}
