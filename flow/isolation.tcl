# Isolation inputs
# The core's outputs float while its rail is off, so each must reach only its
# isolation gate and never a buffer that repair could insert. Only the nets are
# kept, because global_connect skips the power pins of a dont_touch instance.
set_dont_touch [get_nets {core_settle core_ready}]
