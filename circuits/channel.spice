.subckt channel VDDA VDDL VSS IREF INP INN RX

XBIAS VDDA VSS IREF VREF IPRE ICMP LADP LADN ILS START ACQ FAST bias
XPRE VDDA VSS INP INN VREF OUT IPRE FAST preamp
XCMP VDDA VSS OUT VREF LADP LADN ICMP ACQ CMP comparator
XLS VDDL VSS CMP ILS DEC level_shifter
XRX RX DEC VDDL VSS sg13g2_inv_1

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

.ends channel
