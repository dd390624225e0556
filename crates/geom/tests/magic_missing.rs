use geom::{magic, Cell, Error, Layer, Rect};

// Kept alone in its own test binary, because it changes PATH for the whole process
#[test]
fn missing_magic_is_an_error() {
    let empty = std::env::temp_dir().join(format!("geom_no_magic_{}", std::process::id()));
    std::fs::create_dir_all(&empty).unwrap();
    std::env::set_var("PATH", &empty);

    let mut cell = Cell::new("no_magic");
    cell.add_rect(Layer::drawing("li1").unwrap(), Rect::new(0, 0, 170, 170));
    let outcome = magic::round_trip(&cell, &empty.join("work"));
    std::fs::remove_dir_all(&empty).ok();
    assert!(matches!(outcome, Err(Error::Magic(_))), "{outcome:?}");
}
