/// One line of a plot.
pub struct Series {
    pub name: String,
    pub colour: &'static str,
    pub points: Vec<(f64, f64)>,
}

const WIDTH: f64 = 720.0;
const HEIGHT: f64 = 440.0;
const LEFT: f64 = 80.0;
const RIGHT: f64 = 160.0;
const TOP: f64 = 50.0;
const BOTTOM: f64 = 70.0;

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

/// An SVG line plot over a logarithmic x axis (points at x <= 0 are left out) and a linear y axis
/// from zero, with a note line under the axes.
pub fn log_x(title: &str, x_label: &str, y_label: &str, series: &[Series], note: &str) -> String {
    let xs = series.iter().flat_map(|line| line.points.iter().map(|point| point.0)).filter(|x| *x > 0.0);
    let (low, high) = xs.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), x| (low.min(x), high.max(x)));
    let (decade_low, decade_high) = if low.is_finite() { (low.log10().floor(), high.log10().ceil().max(low.log10().floor() + 1.0)) } else { (0.0, 1.0) };
    let top = series.iter().flat_map(|line| line.points.iter().map(|point| point.1)).filter(|y| y.is_finite()).fold(0.0, f64::max);
    let y_high = if top > 0.0 { nice(top) } else { 1.0 };
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let x_of = |x: f64| LEFT + (x.log10() - decade_low) / (decade_high - decade_low) * plot_width;
    let y_of = |y: f64| TOP + plot_height * (1.0 - y / y_high);

    let mut svg = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">\n");
    svg += &format!("<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>\n");
    svg += &format!("<text x=\"{}\" y=\"24\" font-size=\"14\">{}</text>\n", LEFT, escape(title));
    svg += &format!("<rect x=\"{LEFT}\" y=\"{TOP}\" width=\"{plot_width}\" height=\"{plot_height}\" fill=\"none\" stroke=\"black\"/>\n");

    // AXES
    let mut decade = decade_low;
    while decade <= decade_high + 0.5 {
        let x = x_of(10f64.powf(decade));
        svg += &format!("<line x1=\"{x:.1}\" y1=\"{TOP}\" x2=\"{x:.1}\" y2=\"{:.1}\" stroke=\"#dddddd\"/>\n", TOP + plot_height);
        svg += &format!("<text x=\"{x:.1}\" y=\"{:.1}\" text-anchor=\"middle\">1e{decade:.0}</text>\n", TOP + plot_height + 16.0);
        decade += 1.0;
    }
    for tick in 0..=5 {
        let value = y_high * tick as f64 / 5.0;
        let y = y_of(value);
        svg += &format!("<line x1=\"{LEFT}\" y1=\"{y:.1}\" x2=\"{:.1}\" y2=\"{y:.1}\" stroke=\"#dddddd\"/>\n", LEFT + plot_width);
        svg += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>\n", LEFT - 6.0, y + 4.0, trim(value));
    }
    svg += &format!("<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>\n", LEFT + plot_width / 2.0, TOP + plot_height + 36.0, escape(x_label));
    svg += &format!("<text x=\"18\" y=\"{:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 18 {:.1})\">{}</text>\n", TOP + plot_height / 2.0, TOP + plot_height / 2.0, escape(y_label));
    svg += &format!("<text x=\"{LEFT}\" y=\"{:.1}\" font-size=\"11\">{}</text>\n", HEIGHT - 12.0, escape(note));

    // LINES
    for (index, line) in series.iter().enumerate() {
        let points: Vec<String> = line.points.iter().filter(|(x, y)| *x > 0.0 && y.is_finite()).map(|(x, y)| format!("{:.1},{:.1}", x_of(*x), y_of(*y))).collect();
        svg += &format!("<polyline fill=\"none\" stroke=\"{}\" stroke-width=\"1.5\" points=\"{}\"/>\n", line.colour, points.join(" "));
        let y = TOP + 16.0 + 18.0 * index as f64;
        svg += &format!("<line x1=\"{:.1}\" y1=\"{y:.1}\" x2=\"{:.1}\" y2=\"{y:.1}\" stroke=\"{}\" stroke-width=\"2\"/>\n", LEFT + plot_width + 12.0, LEFT + plot_width + 32.0, line.colour);
        svg += &format!("<text x=\"{:.1}\" y=\"{:.1}\">{}</text>\n", LEFT + plot_width + 38.0, y + 4.0, escape(&line.name));
    }
    svg += "</svg>\n";
    svg
}

/// The next of 1, 2, 2.5 and 5 times a power of ten at or above a value.
fn nice(value: f64) -> f64 {
    let power = 10f64.powf(value.log10().floor());
    [1.0, 2.0, 2.5, 5.0, 10.0].iter().map(|step| step * power).find(|step| *step >= value).unwrap_or(10.0 * power)
}

fn trim(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axis_tops_and_points() {
        assert_eq!(nice(59.9), 100.0);
        assert_eq!(nice(22.6), 25.0);
        assert_eq!(nice(0.35), 0.5);
        let svg = log_x("t", "time (s)", "shift (mV)", &[Series { name: "NBTI".into(), colour: "red", points: vec![(1.0, 0.0), (100.0, 50.0)] }], "assumed & so on");
        // x runs over two decades and y up to 50 mV: the second point is at the top right corner
        assert!(svg.contains(&format!("points=\"{LEFT:.1},{:.1} {:.1},{TOP:.1}\"", HEIGHT - BOTTOM, WIDTH - RIGHT)), "{svg}");
        assert!(svg.contains("assumed &amp; so on"));
    }
}
