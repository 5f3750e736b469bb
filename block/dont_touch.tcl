# Every net is kept as written, because a buffer from the kit would put a binary gate on a
# ternary net and cut the VMID strap. Instances stay free, since global_connect skips a
# dont_touch instance and would leave its supply pins open.
set_dont_touch [get_nets *]
