//! Thin hand-written binding to the parts of libngspice's shared API
//! (`ngspice/sharedspice.h`, ngspice 45) that riage uses.
//!
//! Only what [`super::Session`] needs is declared. Every function here is
//! `unsafe`; the safe wrapper lives in the parent module.

use std::os::raw::{c_char, c_int, c_short, c_void};

/// `ngcomplex_t`: one complex sample.
#[repr(C)]
pub struct NgComplex {
    pub cx_real: f64,
    pub cx_imag: f64,
}

/// `vector_info`: a view of one ngspice vector, owned by ngspice.
#[repr(C)]
pub struct VectorInfo {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut f64,
    pub v_compdata: *mut NgComplex,
    pub v_length: c_int,
}

/// `SendChar`: one line of ngspice's stdout/stderr, prefixed `stdout `/`stderr `.
pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// `SendStat`: status string such as `tran: 45.3%`.
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// `ControlledExit(status, immediate_unload, quit, ident, user)`.
pub type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
/// `SendData`; unused (passed as NULL), declared with opaque pointers.
pub type SendData = unsafe extern "C" fn(*mut c_void, c_int, c_int, *mut c_void) -> c_int;
/// `SendInitData`; unused (passed as NULL), declared with opaque pointers.
pub type SendInitData = unsafe extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;
/// `BGThreadRunning(running, ident, user)`.
pub type BgThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;

#[link(name = "ngspice")]
unsafe extern "C" {
    pub fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun: Option<BgThreadRunning>,
        user_data: *mut c_void,
    ) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(vecname: *mut c_char) -> *mut VectorInfo;
    pub fn ngSpice_Circ(circarray: *mut *mut c_char) -> c_int;
    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_AllPlots() -> *mut *mut c_char;
    pub fn ngSpice_AllVecs(plotname: *mut c_char) -> *mut *mut c_char;
    pub fn ngSpice_Reset() -> c_int;
}
