//! GDS output through gds21.

use std::path::Path;

use fsclcore::rules::Rules;
use fsclcore::{Error, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

use crate::draw::Cell;

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let fit = |v: i64| i32::try_from(v).map_err(|_| Error(format!("coordinate {v} nm does not fit GDS")));
    Ok(GdsPoint::new(fit(x)?, fit(y)?))
}

pub fn write(cell: &Cell, rules: &Rules, path: &Path) -> Result<()> {
    let mut top = GdsStruct::new(cell.name.clone());
    for r in &cell.rects {
        let (layer, datatype) = rules.layer(r.layer);
        let xy = vec![
            point(r.x0, r.y0)?,
            point(r.x1, r.y0)?,
            point(r.x1, r.y1)?,
            point(r.x0, r.y1)?,
            point(r.x0, r.y0)?,
        ];
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    }
    for t in &cell.labels {
        let (layer, texttype) = rules.layer(t.layer);
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: t.text.clone(),
            layer,
            texttype,
            xy: point(t.x, t.y)?,
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("ipfold");
    library.structs.push(top);
    library.save(path).map_err(|e| Error(format!("{}: {e:?}", path.display())))
}
