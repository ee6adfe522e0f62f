//! Prints aged-vs-fresh shifts: `agecmp AGED.lib FRESH.lib`.
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let aged = riage::liberty::read_library(a[1].as_ref()).unwrap();
    let fresh = riage::liberty::read_library(a[2].as_ref()).unwrap();
    for e in riage::check::compare_libraries(&aged, &fresh).unwrap() {
        println!(
            "{:28} {:5} {:16} median {:+6.2} %  worst {:+6.2} %",
            e.cell,
            e.arc,
            e.table,
            100.0 * e.median_signed,
            100.0 * e.worst
        );
    }
}
