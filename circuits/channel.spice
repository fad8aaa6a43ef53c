.subckt channel VDDA VDDL VSS IREF INP INN RX GAIN1 GAIN0 READY

XUP VDDL VSS VDDA GAIN1 GAIN0 G30 G100 G300 level_up
XBIAS VDDA VSS IREF VREF IPRE ICMP LADP LADN ILS START ACQ FAST G30 G100 G300 READYA IRS bias
XPRE VDDA VSS INP INN VREF OUT IPRE FAST G30 G100 G300 preamp
XCMP VDDA VSS OUT VREF LADP LADN ICMP ACQ CMP comparator
XLS VDDL VSS CMP ILS DEC level_shifter
XRX RX DEC VDDL VSS sg13g2_inv_1
XLSR VDDL VSS READYA IRS READYB level_shifter
XRDY READY READYB VDDL VSS sg13g2_inv_1

* WIRE ESTIMATES
* Block-to-block routes of 50 to 150 um on Metal2 and Metal3.
CWVREF VREF VSS 30f
CWOUT OUT VSS 20f
CWCMP CMP VSS 15f
CWDEC DEC VSS 10f
CWRX RX VSS 10f
CWIPRE IPRE VSS 15f
CWICMP ICMP VSS 15f
CWACQ ACQ VSS 15f
CWFAST FAST VSS 15f
CWREADYA READYA VSS 15f
CWG30 G30 VSS 15f
CWG100 G100 VSS 15f
CWG300 G300 VSS 15f

.ends channel
