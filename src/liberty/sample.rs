// Library samples

use crate::liberty::mapping::LibraryText;
use anyhow::{Context, Result, bail};

/// The library header, one cell group and the closing brace, under a first comment line
pub fn sample(text: &str, cell: &str, comment: &str) -> Result<String> {
    if comment.contains("*/") || comment.contains('\n') {
        bail!("the sample comment must be one line without `*/`");
    }
    let library = LibraryText::parse(text)?;

    // Copy the cell's own text rather than write it back with liberty-db, which would reformat its numbers and
    // drop its comments, so the sample would no longer show what the flow wrote
    let text = format!("/* {comment} */\n{}{}\n}}\n", library.header()?, library.cell_text(cell)?);

    // Read the sample back and compare its cell with the library's
    let cut = LibraryText::parse(&text).context("the sample does not parse as Liberty")?;
    let names: Vec<&str> = cut.cells.iter().map(|(name, _)| name.as_str()).collect();
    if names != [cell] {
        bail!("the sample holds the cells {names:?}, not only {cell}");
    }
    let view = |library: &LibraryText| serde_json::to_value(library.library.cell.get(cell)).map_err(anyhow::Error::from);
    if view(&cut)? != view(&library)? {
        bail!("liberty-db reads the cell {cell} of the sample differently from the library's");
    }
    Ok(text)
}
