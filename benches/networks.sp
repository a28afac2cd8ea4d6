* the networks around the core, which stay schematic
* signoff/lna2460.toml lists these cells and drops this copy. signoff/lna2460_core.toml lists only
* the drawn core, so its benches take the networks from here.
.include cells/coil.sp
.include cells/lna_input.sp
.include cells/lna_notch.sp
.include cells/lna_load.sp
.include cells/lna_interstage.sp
.include cells/lna_output.sp
