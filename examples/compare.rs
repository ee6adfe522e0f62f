//! Prints our library's errors against the kit: `compare OURS.lib KIT.lib`.
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let errs = riage::check::compare_with_kit(a[1].as_ref(), a[2].as_ref()).unwrap();
    for e in errs {
        println!(
            "{:40} {:6} {:16} median |e| {:6.1} %  signed {:6.1} %  worst {:7.1} % at slew {:.4} ns load {:.4} pF",
            e.cell,
            e.arc,
            e.table,
            100.0 * e.median_abs,
            100.0 * e.median_signed,
            100.0 * e.worst,
            e.worst_at.0 * 1e9,
            e.worst_at.1 * 1e12
        );
    }
}
