# =============================================================================
# place_threads.tcl    global placement on one thread
# =============================================================================
# Each Nesterov placement of this small block took about 50 s of wall time and
# 135 s of CPU on eight threads of a loaded machine, and 0.2 s on one, so
# placement runs on one.

set_thread_count 1
