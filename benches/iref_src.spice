* reference current source
*
* The bench's 25.0 uA reference, as a real one would deliver it: an hv PMOS
* mirror on the reference's own supply line vrs, which ends its compliance
* below VCC. The deck defines vrs (it follows VCC and stays out of the IP's
* power) and joins the pin to node iref.
iref_sink nrd 0 25.0u
xmra nrd nrd vrs vrs sg13_hv_pmos w=20u l=4u ng=2 m=1
xmrb iref nrd vrs vrs sg13_hv_pmos w=20u l=4u ng=2 m=1
