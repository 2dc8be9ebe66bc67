# Committed samples of the written libraries

This file and the libraries it lists were written by `make samples` (`soleak samples`) from the build of commit 4b76423. Sign-off's rebuilt check compares each with the library that CI builds.

| file | copied from |
|---|---|
| sg13g2_dfrbp_2.typ_1p20V_25C.lib | build/lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib |
| sg13g2_dfrbp_2.typ_1p50V_25C.lib | build/lib/typ_1p50V_25C/sg13g2_dfrbp_2.lib |
| sg13g2_dfrbp_2.slow_1p08V_125C.lib | build/lib/slow_1p08V_125C/sg13g2_dfrbp_2.lib |
| sg13g2_dfrbp_2.sensor_standby.lib | build/lib/sensor_standby/sg13g2_dfrbp_2.lib |
