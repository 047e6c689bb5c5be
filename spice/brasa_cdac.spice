* ----------------------------------------------------------------------
* brasa_cdac.spice    One DAC side with its bottom-plate drivers
* ----------------------------------------------------------------------

.subckt brasa_cdac TOP VREF VSS
+ D8A D8B D7A D7B D6A D6B D5A D5B D4A D4B D3A D3B D2A D2B D1A D1B D0

* unit array
xarray TOP
+ B8A B8B B7A B7B B6A B6B B5A B5B B4A B4B B3A B3B B2A B2B B1A B1B B0
+ VSS brasa_cdac_array

* bottom-plate drivers
* Each driver inverts, so a low input puts its plate at VREF.
xdrive8a  D8A  B8A  VREF VSS brasa_dac_driver
xdrive8b  D8B  B8B  VREF VSS brasa_dac_driver
xdrive7a  D7A  B7A  VREF VSS brasa_dac_driver
xdrive7b  D7B  B7B  VREF VSS brasa_dac_driver
xdrive6a  D6A  B6A  VREF VSS brasa_dac_driver
xdrive6b  D6B  B6B  VREF VSS brasa_dac_driver
xdrive5a  D5A  B5A  VREF VSS brasa_dac_driver
xdrive5b  D5B  B5B  VREF VSS brasa_dac_driver
xdrive4a  D4A  B4A  VREF VSS brasa_dac_driver
xdrive4b  D4B  B4B  VREF VSS brasa_dac_driver
xdrive3a  D3A  B3A  VREF VSS brasa_dac_driver
xdrive3b  D3B  B3B  VREF VSS brasa_dac_driver
xdrive2a  D2A  B2A  VREF VSS brasa_dac_driver
xdrive2b  D2B  B2B  VREF VSS brasa_dac_driver
xdrive1a  D1A  B1A  VREF VSS brasa_dac_driver
xdrive1b  D1B  B1B  VREF VSS brasa_dac_driver
xdrive0   D0   B0   VREF VSS brasa_dac_driver

.ends brasa_cdac
