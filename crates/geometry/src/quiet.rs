use std::cell::Cell;
use std::panic::{self, AssertUnwindSafe};
use std::sync::Once;

thread_local! {
    static CATCHING: Cell<bool> = const { Cell::new(false) };
}

/// Runs gds21 or lef21 and returns a panic of theirs as its message.
/// The panic hook would still print the panic, and a stack backtrace under RUST_BACKTRACE, although the read
/// goes on with our own parser. So the hook is wrapped, once per process, to stay silent on a thread while it
/// is inside this function, and to pass every other panic on.
pub(crate) fn catch<T>(run: impl FnOnce() -> T) -> Result<T, String> {
    static WRAP: Once = Once::new();
    WRAP.call_once(|| {
        let previous = panic::take_hook();
        panic::set_hook(Box::new(move |info| {
            if !CATCHING.with(Cell::get) {
                previous(info);
            }
        }));
    });

    CATCHING.with(|catching| catching.set(true));
    let result = panic::catch_unwind(AssertUnwindSafe(run));
    CATCHING.with(|catching| catching.set(false));
    result.map_err(|panic| {
        let message = panic.downcast_ref::<String>().cloned().or_else(|| panic.downcast_ref::<&str>().map(|text| text.to_string()));
        message.unwrap_or_else(|| "no message".into())
    })
}
