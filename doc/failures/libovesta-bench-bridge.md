# Library cases stopped before the first transfer

The first run of the library cases in the logic bench
(`python3 bench/logic.py`, cocotb 2.1.0 from `requirements.txt`) stopped
every case that calls into `libovesta` with an error, and none of them made a
bus transfer. Three faults in the bench were found one after the other.

cocotb 2.1 exports `bridge` and `resume` from `cocotb.task`, not from the
package itself, so `cocotb.resume` raised `AttributeError`. The cases now
import both from `cocotb.task`.

`bridge` names its thread after the function's `__qualname__`, which a
ctypes function pointer does not have. Each library call is now wrapped in a
plain Python function named after the call, and that function is bridged.

ctypes refused `None` for an argument declared as a callback type, so the
null-callback checks of `library_bad_arguments` could not be made. A
callback type called without arguments gives a null function pointer, and
the cases pass that instead.

After the three changes every library case ran, and no case was loosened.
