* Rail bench stub: known column currents, a slow ramp of 2 mV a microsecond from 0.792 V, three outputs
* that rise at set times, and the ground and supply steps at 1.0 us
VDD vdd 0 1.8
VALOW vdd vdd_low 0
VAMID vdd vdd_mid 0
VAHIGH vdd vdd_high 0
ILOW vdd_low 0 {i_low}
IMID vdd_mid 0 {i_mid}
IHIGH vdd_high 0 {i_high}
VRAMP ramp_slow 0 PWL(0 0.792 1.5u 0.792 7.5u 0.804)
VGROUND column_ground 0 PWL(0 0 1.0u 0 1.01u 2m)
VSTEPPED vdd_stepped 0 PWL(0 1.8 1.0u 1.8 1.01u 1.79)
VOREF out_ref 0 PWL(0 0 {t_ref} 0 {t_ref_end} 1.8)
VOGND out_ground 0 PWL(0 0 {t_ground} 0 {t_ground_end} 1.8)
VOVDD out_supply 0 PWL(0 0 {t_supply} 0 {t_supply_end} 1.8)
