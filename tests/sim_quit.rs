//! `quit` ends libngspice for the rest of the process (its own test binary,
//! so its own process): ngspice 45's `ngSpice_Init` after `quit` writes into
//! memory `quit` freed (valgrind), which aborted the process now and then;
//! the session refuses to bring ngspice back and says to start a new process.

use riage::sim::{Session, SimError};

#[test]
fn quit_ends_ngspice_for_the_process() {
    let mut s = Session::new().unwrap();
    s.load_deck("V1 a 0 1.8\nR1 a b 1k\nR2 b 0 1k\n.end")
        .unwrap();
    let op = s.op().unwrap();
    assert!((op["b"] - 0.9).abs() < 1e-9, "{op:?}");
    let _ = s.command("quit");
    assert!(s.has_exited());
    let e = s.op().unwrap_err();
    assert!(matches!(e, SimError::Exited { .. }), "{e}");
    drop(s);
    let e = Session::new().unwrap_err();
    assert!(matches!(e, SimError::Exited { .. }), "{e}");
    assert!(e.to_string().contains("start a new process"), "{e}");
    println!("after quit: {e}");
}
