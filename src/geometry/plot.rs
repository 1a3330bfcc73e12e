// Geometry study figures

use anyhow::{Result, anyhow, bail};
use plotters::coord::Shift;
use plotters::coord::types::RangedCoordf64;
use plotters::element::DashedPathElement;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};
use std::collections::VecDeque;
use std::fmt::Display;

/// One panel of the angle maps: angle in degrees at values[i][j] = (tp[i], tn[j]), shifts in volts
pub struct AngleMap {
    pub title: String,
    pub tp: Vec<f64>,
    pub tn: Vec<f64>,
    pub angle: Vec<Vec<f64>>,
    pub readable: Vec<Vec<bool>>,
}

/// A point as (ΔVtp, ΔVtn)
type Point = (f64, f64);

/// A straight piece of an iso-line
type Segment = (Point, Point);

const MILLIVOLTS_PER_VOLT: f64 = 1000.0;

const T0_COLOUR: RGBColor = RGBColor(31, 119, 180);
const T12_COLOUR: RGBColor = RGBColor(230, 97, 1);
const UNREADABLE_COLOUR: RGBColor = RGBColor(200, 0, 0);

/// Angle scale stops at 0°, 45° and 90°, light to dark
const ANGLE_STOPS: [(f64, f64, f64); 3] = [(255.0, 255.0, 217.0), (65.0, 182.0, 196.0), (8.0, 29.0, 88.0)];

/// Angle above which cell text is written in white
const DARK_ANGLE: f64 = 55.0;

/// Pixel size of one angle panel
const PANEL: (u32, u32) = (420, 400);

/// Pixel height of the colour key below the angle panels
const KEY_HEIGHT: u32 = 56;

/// Iso-lines of T0 and T12 over one grid (values[i][j] at (tp[i], tn[j]), shifts in volts, values in ns)
pub fn iso_lines_svg(
    title: &str,
    tp: &[f64],
    tn: &[f64],
    t0: &[Vec<f64>],
    t12: &[Vec<f64>],
    levels: usize,
) -> Result<String> {
    check_axis("ΔVtp", tp)?;
    check_axis("ΔVtn", tn)?;
    check_table("T0", tp, tn, t0)?;
    check_table("T12", tp, tn, t12)?;
    check_finite("T0", t0)?;
    check_finite("T12", t12)?;
    if levels == 0 {
        bail!("an iso-line figure needs at least one level");
    }
    let t0_levels = iso_levels("T0", tp, tn, t0, levels)?;
    let t12_levels = iso_levels("T12", tp, tn, t12, levels)?;

    render(title, (720, 640), |root| {
        let failed = drawing(title);
        root.fill(&WHITE).map_err(&failed)?;
        let x_range = tp[0] * MILLIVOLTS_PER_VOLT..tp[tp.len() - 1] * MILLIVOLTS_PER_VOLT;
        let y_range = tn[0] * MILLIVOLTS_PER_VOLT..tn[tn.len() - 1] * MILLIVOLTS_PER_VOLT;
        let centre = ((x_range.start + x_range.end) / 2.0, (y_range.start + y_range.end) / 2.0);
        let mut chart = ChartBuilder::on(root)
            .caption(title, ("sans-serif", 18))
            .margin(14)
            .x_label_area_size(44)
            .y_label_area_size(60)
            .build_cartesian_2d(x_range, y_range)
            .map_err(&failed)?;
        draw_axes(&mut chart).map_err(&failed)?;

        // Draw T0 solid
        let t0_style = T0_COLOUR.stroke_width(2);
        let t0_lines = t0_levels.iter().flat_map(|level| &level.lines);
        chart
            .draw_series(t0_lines.map(|line| PathElement::new(line.clone(), t0_style)))
            .map_err(&failed)?
            .label("T0 (ns)")
            .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 24, y)], t0_style));

        // Draw T12 dashed
        let t12_style = T12_COLOUR.stroke_width(2);
        let t12_lines = t12_levels.iter().flat_map(|level| &level.lines);
        chart
            .draw_series(t12_lines.map(|line| DashedPathElement::new(line.clone(), 7, 4, t12_style)))
            .map_err(&failed)?
            .label("T12 (ns)")
            .legend(move |(x, y)| DashedPathElement::new(vec![(x, y), (x + 24, y)], 7, 4, t12_style));

        // Write level values
        for (levels, colour) in [(&t0_levels, &T0_COLOUR), (&t12_levels, &T12_COLOUR)] {
            let labels = levels.iter().filter_map(|level| {
                let end = *level.lines.iter().max_by(|a, b| length(a).total_cmp(&length(b)))?.last()?;
                let horizontal = if end.0 > centre.0 { HPos::Right } else { HPos::Left };
                let vertical = if end.1 > centre.1 { VPos::Top } else { VPos::Bottom };
                let style = ("sans-serif", 11).into_font().color(colour).pos(Pos::new(horizontal, vertical));
                Some(Text::new(level.label.clone(), end, style))
            });
            chart.draw_series(labels).map_err(&failed)?;
        }

        // Draw legend
        chart
            .configure_series_labels()
            .position(SeriesLabelPosition::UpperRight)
            .background_style(WHITE.mix(0.9))
            .border_style(BLACK)
            .label_font(("sans-serif", 13))
            .draw()
            .map_err(&failed)?;
        Ok(())
    })
}

/// Angle maps side by side, three panels a row
pub fn angle_maps_svg(title: &str, maps: &[AngleMap]) -> Result<String> {
    if maps.is_empty() {
        bail!("no angle maps to draw for {title:?}");
    }
    for map in maps {
        check_angle_map(map).map_err(|error| anyhow!("angle map {:?}: {error}", map.title))?;
    }
    let columns = maps.len().min(3);
    let rows = maps.len().div_ceil(3);
    let width = PANEL.0 * columns as u32;
    let body_height = PANEL.1 * rows as u32;
    let any_unreadable = maps.iter().flat_map(|map| map.readable.iter().flatten()).any(|readable| !readable);

    render(title, (width, body_height + KEY_HEIGHT + 40), |root| {
        let failed = drawing(title);
        root.fill(&WHITE).map_err(&failed)?;
        let area = root.titled(title, ("sans-serif", 20)).map_err(&failed)?;
        let (body, key) = area.split_vertically(body_height);

        // Draw one panel per map
        for (panel, map) in body.split_evenly((rows, columns)).iter().zip(maps) {
            draw_angle_panel(panel, map).map_err(&failed)?;
        }

        // Draw colour key
        draw_angle_key(&key, any_unreadable).map_err(&failed)?;
        Ok(())
    })
}

/// Iso-line segments of one level by marching squares; each segment's ends in the grid's own units (tp, tn)
pub fn contour_segments(tp: &[f64], tn: &[f64], values: &[Vec<f64>], level: f64) -> Vec<((f64, f64), (f64, f64))> {
    let mut segments = Vec::new();
    for i in 0..tp.len().saturating_sub(1) {
        for j in 0..tn.len().saturating_sub(1) {
            if let Some(corners) = cell_corners(tp, tn, values, i, j) {
                segments.extend(cell_segments(&corners, level));
            }
        }
    }
    segments
}

/// Corners of cell (i, j) counter-clockwise from (tp[i], tn[j]); none if a value is missing or non-finite
fn cell_corners(tp: &[f64], tn: &[f64], values: &[Vec<f64>], i: usize, j: usize) -> Option<[(Point, f64); 4]> {
    let value = |a: usize, b: usize| values.get(a)?.get(b).copied().filter(|v| v.is_finite());
    Some([
        ((tp[i], tn[j]), value(i, j)?),
        ((tp[i + 1], tn[j]), value(i + 1, j)?),
        ((tp[i + 1], tn[j + 1]), value(i + 1, j + 1)?),
        ((tp[i], tn[j + 1]), value(i, j + 1)?),
    ])
}

/// Segments of one cell; edge k runs from corner k to corner k + 1
fn cell_segments(corners: &[(Point, f64); 4], level: f64) -> Vec<Segment> {
    let above = corners.map(|(_, value)| value >= level);

    // Interpolate from the lower grid corner on every edge. Neighbouring cells then compute
    // bit-identical points on their shared edge, which join_segments relies on.
    let crossings: [Option<Point>; 4] = std::array::from_fn(|k| {
        let next = (k + 1) % 4;
        (above[k] != above[next]).then(|| match k {
            0 | 1 => interpolate(corners[k], corners[next], level),
            _ => interpolate(corners[next], corners[k], level),
        })
    });

    let found: Vec<Point> = crossings.iter().flatten().copied().collect();
    let segments = match found.len() {
        2 => vec![(found[0], found[1])],
        4 => {
            // Resolve saddles by the cell-centre average, cutting off each corner on the other side from the centre
            let centre_above = corners.iter().map(|(_, value)| value).sum::<f64>() / 4.0 >= level;
            let cut = (0..4).filter(|&k| above[k] != centre_above);
            cut.filter_map(|k| Some((crossings[(k + 3) % 4]?, crossings[k]?))).collect()
        }
        _ => Vec::new(),
    };

    // Drop zero-length segments, which appear where a corner lies exactly on the level
    segments.into_iter().filter(|(start, end)| start != end).collect()
}

/// Point where the level crosses the edge between two corners
fn interpolate((from, from_value): (Point, f64), (to, to_value): (Point, f64), level: f64) -> Point {
    let t = (level - from_value) / (to_value - from_value);
    (from.0 + t * (to.0 - from.0), from.1 + t * (to.1 - from.1))
}

/// Chain segments that share an end into polylines
fn join_segments(segments: &[Segment]) -> Vec<Vec<Point>> {
    let mut unused = segments.to_vec();
    let mut lines = Vec::new();
    while let Some((start, end)) = unused.pop() {
        let mut line = VecDeque::from([start, end]);
        loop {
            let tail = line[line.len() - 1];
            let head = line[0];
            if let Some(k) = unused.iter().position(|(a, b)| *a == tail || *b == tail) {
                let (a, b) = unused.swap_remove(k);
                line.push_back(if a == tail { b } else { a });
            } else if let Some(k) = unused.iter().position(|(a, b)| *a == head || *b == head) {
                let (a, b) = unused.swap_remove(k);
                line.push_front(if a == head { b } else { a });
            } else {
                break;
            }
        }
        lines.push(line.into());
    }
    lines
}

fn length(line: &[Point]) -> f64 {
    line.windows(2).map(|pair| (pair[1].0 - pair[0].0).hypot(pair[1].1 - pair[0].1)).sum()
}

/// One iso-level with its printed value and its polylines in mV
struct IsoLevel {
    label: String,
    lines: Vec<Vec<Point>>,
}

/// Evenly spaced levels strictly inside the range of a function, each with its polylines
fn iso_levels(name: &str, tp: &[f64], tn: &[f64], values: &[Vec<f64>], levels: usize) -> Result<Vec<IsoLevel>> {
    let (low, high) = values
        .iter()
        .flatten()
        .fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), &value| (low.min(value), high.max(value)));
    if low >= high {
        bail!("{name} is {low} ns over the whole grid, so it has no iso-lines");
    }
    let step = (high - low) / (levels + 1) as f64;

    // Print enough decimals to tell neighbouring levels apart
    let decimals = (-step.log10()).ceil().clamp(0.0, 6.0) as usize;

    let result = (1..=levels)
        .map(|k| {
            let value = low + step * k as f64;
            let segments = contour_segments(tp, tn, values, value);
            let lines = join_segments(&segments)
                .into_iter()
                .map(|line| line.into_iter().map(|(x, y)| (x * MILLIVOLTS_PER_VOLT, y * MILLIVOLTS_PER_VOLT)).collect())
                .collect();
            IsoLevel { label: format!("{value:.decimals$}"), lines }
        })
        .collect();
    Ok(result)
}

/// Shift axes in whole millivolts, without grid lines
fn draw_axes(
    chart: &mut ChartContext<'_, SVGBackend<'_>, Cartesian2d<RangedCoordf64, RangedCoordf64>>,
) -> Result<(), DrawingAreaErrorKind<std::io::Error>> {
    chart
        .configure_mesh()
        .disable_x_mesh()
        .disable_y_mesh()
        .x_labels(6)
        .y_labels(6)
        .x_label_formatter(&|v| format!("{v:.0}"))
        .y_label_formatter(&|v| format!("{v:.0}"))
        .x_desc("ΔVtp (mV)")
        .y_desc("ΔVtn (mV)")
        .draw()
}

/// One heat map panel with the angle written in every cell
fn draw_angle_panel(
    panel: &DrawingArea<SVGBackend<'_>, Shift>,
    map: &AngleMap,
) -> Result<(), DrawingAreaErrorKind<std::io::Error>> {
    let x_edges = cell_edges(&map.tp);
    let y_edges = cell_edges(&map.tn);
    let mut chart = ChartBuilder::on(panel)
        .caption(&map.title, ("sans-serif", 15))
        .margin(10)
        .x_label_area_size(40)
        .y_label_area_size(56)
        .build_cartesian_2d(x_edges[0]..x_edges[x_edges.len() - 1], y_edges[0]..y_edges[y_edges.len() - 1])?;
    draw_axes(&mut chart)?;
    let cells: Vec<(usize, usize)> = (0..map.tp.len()).flat_map(|i| (0..map.tn.len()).map(move |j| (i, j))).collect();

    // Fill cells
    chart.draw_series(cells.iter().map(|&(i, j)| {
        let corners = [(x_edges[i], y_edges[j]), (x_edges[i + 1], y_edges[j + 1])];
        Rectangle::new(corners, angle_colour(map.angle[i][j]).filled())
    }))?;

    // Cross out unreadable cells
    // Draw each diagonal as two stubs from the corners, so the angle in the middle stays legible.
    let style = UNREADABLE_COLOUR.stroke_width(2);
    let unreadable = cells.iter().filter(|&&(i, j)| !map.readable[i][j]);
    chart.draw_series(unreadable.flat_map(|&(i, j)| {
        let (left, right) = (x_edges[i], x_edges[i + 1]);
        let (bottom, top) = (y_edges[j], y_edges[j + 1]);
        let diagonals = [((left, bottom), (right, top)), ((left, top), (right, bottom))];
        diagonals.into_iter().flat_map(move |(from, to)| {
            let along = |t: f64| (from.0 + t * (to.0 - from.0), from.1 + t * (to.1 - from.1));
            [(0.08, 0.3), (0.7, 0.92)].map(|(start, end)| PathElement::new(vec![along(start), along(end)], style))
        })
    }))?;

    // Write angles
    chart.draw_series(cells.iter().map(|&(i, j)| {
        let angle = map.angle[i][j];
        let colour = if angle > DARK_ANGLE { &WHITE } else { &BLACK };
        let style = ("sans-serif", 11).into_font().color(colour).pos(Pos::new(HPos::Center, VPos::Center));
        let centre = (map.tp[i] * MILLIVOLTS_PER_VOLT, map.tn[j] * MILLIVOLTS_PER_VOLT);
        // Add zero so a small negative angle prints as 0 and not -0
        Text::new(format!("{:.0}", angle.round() + 0.0), centre, style)
    }))?;
    Ok(())
}

/// Colour key from 0° to 90°, with the unreadable mark explained when it is used
fn draw_angle_key(
    key: &DrawingArea<SVGBackend<'_>, Shift>,
    any_unreadable: bool,
) -> Result<(), DrawingAreaErrorKind<std::io::Error>> {
    let (left, top, box_width, box_height) = (90, 10, 32, 14);
    let text = ("sans-serif", 12).into_font().color(&BLACK);
    key.draw(&Text::new(
        "angle (°)",
        (left - 10, top + box_height / 2),
        text.pos(Pos::new(HPos::Right, VPos::Center)),
    ))?;

    // Draw scale boxes
    for step in 0..9 {
        let x = left + box_width * step;
        let colour = angle_colour(10.0 * step as f64 + 5.0);
        key.draw(&Rectangle::new([(x, top), (x + box_width, top + box_height)], colour.filled()))?;
    }
    key.draw(&Rectangle::new([(left, top), (left + 9 * box_width, top + box_height)], BLACK))?;

    // Write scale ticks
    for step in 0..=9 {
        let position = (left + box_width * step, top + box_height + 3);
        key.draw(&Text::new(format!("{}", 10 * step), position, text.pos(Pos::new(HPos::Center, VPos::Top))))?;
    }

    // Explain the cross
    if any_unreadable {
        let x = left + 9 * box_width + 40;
        let style = UNREADABLE_COLOUR.stroke_width(2);
        key.draw(&PathElement::new(vec![(x, top), (x + box_height, top + box_height)], style))?;
        key.draw(&PathElement::new(vec![(x, top + box_height), (x + box_height, top)], style))?;
        let note = "angle not readable";
        key.draw(&Text::new(
            note,
            (x + box_height + 8, top + box_height / 2),
            text.pos(Pos::new(HPos::Left, VPos::Center)),
        ))?;
    }
    Ok(())
}

/// Cell borders half-way between points, in mV; the outer cells reach as far out as half their inner spacing
fn cell_edges(axis: &[f64]) -> Vec<f64> {
    let last = axis.len() - 1;
    let mut edges = vec![axis[0] - (axis[1] - axis[0]) / 2.0];
    edges.extend(axis.windows(2).map(|pair| (pair[0] + pair[1]) / 2.0));
    edges.push(axis[last] + (axis[last] - axis[last - 1]) / 2.0);
    edges.into_iter().map(|edge| edge * MILLIVOLTS_PER_VOLT).collect()
}

/// Sequential scale from 0° (light) to 90° (dark), clamped outside
fn angle_colour(angle: f64) -> RGBColor {
    let position = (angle / 90.0).clamp(0.0, 1.0) * 2.0;
    let k = (position.floor() as usize).min(1);
    let t = position - k as f64;
    let (low, high) = (ANGLE_STOPS[k], ANGLE_STOPS[k + 1]);
    let channel = |a: f64, b: f64| (a + (b - a) * t).round() as u8;
    RGBColor(channel(low.0, high.0), channel(low.1, high.1), channel(low.2, high.2))
}

/// Draw into an SVG string of the given size
fn render(
    title: &str,
    size: (u32, u32),
    draw: impl FnOnce(&DrawingArea<SVGBackend<'_>, Shift>) -> Result<()>,
) -> Result<String> {
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, size).into_drawing_area();
        draw(&root)?;
        root.present().map_err(drawing(title))?;
    }
    Ok(svg)
}

/// Error mapping for plotters results
fn drawing<E: Display>(title: &str) -> impl Fn(E) -> anyhow::Error + '_ {
    move |error| anyhow!("drawing {title:?}: {error}")
}

fn check_angle_map(map: &AngleMap) -> Result<()> {
    check_axis("ΔVtp", &map.tp)?;
    check_axis("ΔVtn", &map.tn)?;
    check_table("the angle table", &map.tp, &map.tn, &map.angle)?;
    check_table("the readable table", &map.tp, &map.tn, &map.readable)?;
    check_finite("the angle table", &map.angle)
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!("the {name} axis has {} points, at least 2 are needed", axis.len());
    }
    if let Some(bad) = axis.iter().find(|value| !value.is_finite()) {
        bail!("the {name} axis holds the non-finite value {bad}");
    }
    if let Some(k) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!("the {name} axis is not strictly increasing at point {}", k + 1);
    }
    Ok(())
}

fn check_table<T>(name: &str, tp: &[f64], tn: &[f64], table: &[Vec<T>]) -> Result<()> {
    if table.len() != tp.len() {
        bail!("{name} has {} rows for {} ΔVtp points", table.len(), tp.len());
    }
    if let Some((i, row)) = table.iter().enumerate().find(|(_, row)| row.len() != tn.len()) {
        bail!("{name} row {i} has {} values for {} ΔVtn points", row.len(), tn.len());
    }
    Ok(())
}

fn check_finite(name: &str, table: &[Vec<f64>]) -> Result<()> {
    for (i, row) in table.iter().enumerate() {
        if let Some((j, bad)) = row.iter().enumerate().find(|(_, value)| !value.is_finite()) {
            bail!("{name} holds the non-finite value {bad} at ({i}, {j})");
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: Point, b: Point) -> bool {
        (a.0 - b.0).abs() < 1e-12 && (a.1 - b.1).abs() < 1e-12
    }

    fn same_segment(found: Segment, expected: Segment) -> bool {
        (close(found.0, expected.0) && close(found.1, expected.1))
            || (close(found.0, expected.1) && close(found.1, expected.0))
    }

    fn table(tp: &[f64], tn: &[f64], function: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        tp.iter().map(|&x| tn.iter().map(|&y| function(x, y)).collect()).collect()
    }

    fn angle_map(title: &str, unreadable: Option<(usize, usize)>) -> AngleMap {
        let tp = vec![-0.02, 0.0, 0.02];
        let tn = vec![-0.03, 0.0, 0.03, 0.06];
        let angle = table(&tp, &tn, |x, y| 45.0 + 600.0 * x - 400.0 * y);
        let mut readable = vec![vec![true; tn.len()]; tp.len()];
        if let Some((i, j)) = unreadable {
            readable[i][j] = false;
        }
        AngleMap { title: title.to_string(), tp, tn, angle, readable }
    }

    #[test]
    fn contour_of_a_plane() {
        eprintln!("geometry_plot: contour of a plane");
        let axis = [0.0, 1.0, 2.0];
        let values = table(&axis, &axis, |x, y| x + 2.0 * y);

        // 2.5 passes through cells (0, 0), (1, 0) and (0, 1), 5.5 through (1, 1) alone
        for (level, count) in [(2.5, 3), (5.5, 1)] {
            let segments = contour_segments(&axis, &axis, &values, level);
            assert_eq!(segments.len(), count, "level {level}: {segments:?}");
            for (x, y) in segments.iter().flat_map(|&(start, end)| [start, end]) {
                assert!((x + 2.0 * y - level).abs() < 1e-12, "({x}, {y}) is off level {level}");
            }
        }

        for level in [-1.0, 7.0] {
            assert!(contour_segments(&axis, &axis, &values, level).is_empty());
        }
    }

    #[test]
    fn one_cell_by_hand() {
        eprintln!("geometry_plot: one cell crossed by hand");
        // Corners 1 at (0, 0), 3 at (2, 0), 7 at (2, 1) and 5 at (0, 1)
        let (tp, tn) = ([0.0, 2.0], [0.0, 1.0]);
        let values = vec![vec![1.0, 5.0], vec![3.0, 7.0]];

        // Level 2 is half-way from 1 to 3 along the bottom and a quarter from 1 to 5 up the left
        let segments = contour_segments(&tp, &tn, &values, 2.0);
        assert_eq!(segments.len(), 1);
        assert!(same_segment(segments[0], ((1.0, 0.0), (0.0, 0.25))), "{segments:?}");

        // Level 6 is three quarters from 3 to 7 up the right and half-way from 5 to 7 along the top
        let segments = contour_segments(&tp, &tn, &values, 6.0);
        assert_eq!(segments.len(), 1);
        assert!(same_segment(segments[0], ((2.0, 0.75), (1.0, 1.0))), "{segments:?}");
    }

    #[test]
    fn saddle_follows_the_centre() {
        eprintln!("geometry_plot: saddle cell");
        let (tp, tn) = ([0.0, 1.0], [0.0, 1.0]);
        let values = vec![vec![1.0, 0.0], vec![0.0, 1.0]];

        // Centre 0.5 is above 0.4, so the low corners (1, 0) and (0, 1) are cut off
        let segments = contour_segments(&tp, &tn, &values, 0.4);
        assert_eq!(segments.len(), 2);
        for expected in [((0.6, 0.0), (1.0, 0.4)), ((0.4, 1.0), (0.0, 0.6))] {
            assert!(segments.iter().any(|&found| same_segment(found, expected)), "{segments:?}");
        }

        // Centre 0.5 is below 0.6, so the high corners (0, 0) and (1, 1) are cut off
        let segments = contour_segments(&tp, &tn, &values, 0.6);
        assert_eq!(segments.len(), 2);
        for expected in [((0.0, 0.4), (0.4, 0.0)), ((1.0, 0.6), (0.6, 1.0))] {
            assert!(segments.iter().any(|&found| same_segment(found, expected)), "{segments:?}");
        }
    }

    #[test]
    fn segments_join_into_one_line() {
        eprintln!("geometry_plot: joining segments");
        let axis = [0.0, 1.0, 2.0, 3.0];
        let values = table(&axis, &axis, |x, y| x + 2.0 * y);
        let lines = join_segments(&contour_segments(&axis, &axis, &values, 3.5));
        assert_eq!(lines.len(), 1, "{lines:?}");

        // The line runs from (3, 0.25) to (0, 1.75) through four cells
        let line = &lines[0];
        assert_eq!(line.len(), 5);
        assert!(same_segment((line[0], line[4]), ((3.0, 0.25), (0.0, 1.75))), "{line:?}");
        assert!((length(line) - 1.5 * 5f64.sqrt()).abs() < 1e-12);
    }

    #[test]
    fn iso_lines_draw_and_refuse_bad_tables() {
        eprintln!("geometry_plot: iso-line figure");
        let tp = [-0.04, -0.02, 0.0, 0.02, 0.04];
        let tn = [-0.03, 0.0, 0.03, 0.06];
        let t0 = table(&tp, &tn, |x, y| 0.5 + 2.0 * x - 3.0 * y + 10.0 * x * y);
        let t12 = table(&tp, &tn, |x, y| 0.8 - 4.0 * x + 1.0 * y);
        let svg = iso_lines_svg("iso-lines", &tp, &tn, &t0, &t12, 5).unwrap();
        assert!(svg.starts_with("<svg"));
        assert!(svg.contains("T0 (ns)") && svg.contains("T12 (ns)"));
        assert!(svg.contains("ΔVtp (mV)") && svg.contains("ΔVtn (mV)"));

        // Break the input one way at a time
        let mut ragged = t12.clone();
        ragged[2].pop();
        assert!(iso_lines_svg("ragged", &tp, &tn, &t0, &ragged, 5).is_err());
        let mut garbled = t0.clone();
        garbled[1][1] = f64::NAN;
        assert!(iso_lines_svg("garbled", &tp, &tn, &garbled, &t12, 5).is_err());
        assert!(iso_lines_svg("no levels", &tp, &tn, &t0, &t12, 0).is_err());
        assert!(iso_lines_svg("one point", &tp[..1], &tn, &t0[..1], &t12[..1], 5).is_err());
        let backwards = [0.06, 0.03, 0.0, -0.03];
        assert!(iso_lines_svg("backwards", &tp, &backwards, &t0, &t12, 5).is_err());
        let flat = table(&tp, &tn, |_, _| 0.7);
        assert!(iso_lines_svg("flat", &tp, &tn, &flat, &t12, 5).is_err());
    }

    #[test]
    fn angle_maps_mark_unreadable_cells() {
        eprintln!("geometry_plot: angle map figure");
        let mark =
            format!("stroke=\"#{:02X}{:02X}{:02X}\"", UNREADABLE_COLOUR.0, UNREADABLE_COLOUR.1, UNREADABLE_COLOUR.2);
        let titles = ["tt 25 °C", "ss 25 °C", "ff 25 °C", "tt 125 °C", "ss 125 °C", "ff 125 °C"];

        let maps: Vec<AngleMap> = titles.iter().map(|title| angle_map(title, None)).collect();
        let svg = angle_maps_svg("angles", &maps).unwrap();
        assert!(svg.starts_with("<svg"));
        for title in titles {
            assert!(svg.contains(title), "{title} is missing");
        }
        assert!(!svg.contains(&mark));

        let mut maps = maps;
        maps[4] = angle_map("ss 125 °C", Some((1, 2)));
        let svg = angle_maps_svg("angles", &maps).unwrap();
        // Four stubs cross the cell and two strokes draw the key sample
        assert_eq!(svg.matches(&mark).count(), 6);

        assert!(angle_maps_svg("empty", &[]).is_err());
        let mut misshaped = angle_map("misshaped", None);
        misshaped.readable[0].push(true);
        assert!(angle_maps_svg("misshaped", &[misshaped]).is_err());
    }
}
