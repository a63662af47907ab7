* Bench supplies

* Sources with their board impedance
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd_r 10
lavdd avdd_r avdd 1n
vdvdd dvdd_s 0 {vdd}
rdvdd dvdd_s dvdd_r 10
ldvdd dvdd_r dvdd 1n
vvref vref_s 0 {vref}
rvref vref_s vref_r 10
lvref vref_r vref 1n
