rtl/aitra_sync.sv
rtl/aitra_reset_sync.sv
rtl/aitra_divided.sv
rtl/aitra_logic.sv
