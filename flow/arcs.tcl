# The CSN rise clears the shift register through its clear pins while the same
# edge loads the output register, so the clear-to-output arcs are timed too.
set ::sta_preset_clear_arcs_enabled 1
