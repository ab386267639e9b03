* ladder ends through 5 ohm each, the sources set so that the pins sit at 0.86 V and 0.54 V at tt
* (554.9 ohm of ladder at tt draws 0.577 mA, so each source stands 2.883 mV beyond its pin)
vrefp_source vrefp_source 0 0.862883
rrefp vrefp_source vrefp 5
vrefn_source vrefn_source 0 0.537117
rrefn vrefn_source vrefn 5
