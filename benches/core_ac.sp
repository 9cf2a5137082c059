* lombal core_ac: gain and range step with the drawn core extracted
.include ../build/xschem/lombal_ref.spice
.include ../build/xschem/lombal_replica.spice
.include ../build/xschem/lombal_sf.spice
.include ../build/xschem/lombal_mixer.spice
.include ac.sp
