* Skomon bench supplies and loads

* Supplies and references
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddl}
VREFS VREFS 0 1.26
RVREF VREFS VREF 100
VCES CES 0 1.5
RCE CES CE 100

* ADC sampling capacitor
XCSAMPLE OUT 0 cap_cmim w=36.5u l=36.5u
