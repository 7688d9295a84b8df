// libngspice shared API, as declared in sharedspice.h of ngspice 45
use anyhow::{Context, Result};
use libloading::os::unix::{Library, RTLD_LOCAL, RTLD_NOW};
use std::os::raw::{c_char, c_int, c_short, c_void};
use std::path::Path;

// Data structures

#[repr(C)]
pub struct NgComplex {
    pub real: f64,
    pub imaginary: f64,
}

/// vector_info (pvector_info points to one)
#[repr(C)]
pub struct VectorInfo {
    pub name: *mut c_char,
    pub kind: c_int,
    pub flags: c_short,
    pub real_data: *mut f64,
    pub complex_data: *mut NgComplex,
    pub length: c_int,
}

/// vecvalues
#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub real: f64,
    pub imaginary: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

/// vecvaluesall
#[repr(C)]
pub struct VecValuesAll {
    pub count: c_int,
    /// number of accepted points so far, less one
    pub index: c_int,
    pub values: *mut *mut VecValues,
}

/// vecinfo
#[repr(C)]
pub struct VecInfo {
    pub number: c_int,
    pub name: *mut c_char,
    pub is_real: bool,
    pub vector: *mut c_void,
    pub scale: *mut c_void,
}

/// vecinfoall
#[repr(C)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub kind: *mut c_char,
    pub count: c_int,
    pub vectors: *mut *mut VecInfo,
}

// Callbacks

pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
/// (status, unload at once, exit upon quit, library id, user pointer)
pub type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = unsafe extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = unsafe extern "C" fn(*mut VecInfoAll, c_int, *mut c_void) -> c_int;
/// The header calls the flag "true if the thread is running", but sharedspice.c
/// passes its fl_exited flag: false when the background thread starts, true when it ends.
pub type BackgroundThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;
/// (time, next step, last step, redo, copy id, place in dctran.c, user)
pub type GetSyncData = unsafe extern "C" fn(f64, *mut f64, f64, c_int, c_int, c_int, *mut c_void) -> c_int;
pub type GetSourceData = unsafe extern "C" fn(*mut f64, f64, *mut c_char, c_int, *mut c_void) -> c_int;

// Entry points

pub type Init = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BackgroundThreadRunning>,
    *mut c_void,
) -> c_int;
pub type InitSync = unsafe extern "C" fn(Option<GetSourceData>, Option<GetSourceData>, Option<GetSyncData>, *mut c_int, *mut c_void) -> c_int;
pub type Command = unsafe extern "C" fn(*mut c_char) -> c_int;
pub type Circ = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
pub type Running = unsafe extern "C" fn() -> bool;
/// Crashes when called before ngSpice_Init in ngspice 45 here, and does nothing useful after it.
pub type NoSpiceInit = unsafe extern "C" fn() -> c_int;
pub type GetVecInfo = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;

/// One opened copy of the library and its entry points.
pub struct Api {
    pub init: Init,
    pub init_sync: InitSync,
    pub command: Command,
    pub circ: Circ,
    pub running: Running,
    pub no_spice_init: NoSpiceInit,
    pub get_vec_info: GetVecInfo,
    library: Library,
}

impl Api {
    /// Opens `path` with RTLD_NOW | RTLD_LOCAL, so its globals stay private to this copy.
    pub fn open(path: &Path) -> Result<Api> {
        let library = unsafe { Library::open(Some(path), RTLD_NOW | RTLD_LOCAL) }
            .with_context(|| format!("cannot open libngspice copy {}", path.display()))?;
        unsafe {
            Ok(Api {
                init: symbol(&library, b"ngSpice_Init\0")?,
                init_sync: symbol(&library, b"ngSpice_Init_Sync\0")?,
                command: symbol(&library, b"ngSpice_Command\0")?,
                circ: symbol(&library, b"ngSpice_Circ\0")?,
                running: symbol(&library, b"ngSpice_running\0")?,
                no_spice_init: symbol(&library, b"ngSpice_nospiceinit\0")?,
                get_vec_info: symbol(&library, b"ngGet_Vec_Info\0")?,
                library,
            })
        }
    }

    /// dlclose. Every pointer taken from this copy is invalid afterwards.
    pub fn close(self) -> Result<()> {
        self.library
            .close()
            .context("dlclose of libngspice copy failed")
    }
}

unsafe fn symbol<T: Copy>(library: &Library, name: &[u8]) -> Result<T> {
    let found = library.get::<T>(name).with_context(|| {
        format!(
            "libngspice lacks {}",
            String::from_utf8_lossy(&name[..name.len() - 1])
        )
    })?;
    Ok(*found)
}
