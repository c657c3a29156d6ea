* ----------------------------------------------------------------------------
* filter_pins.inc   Control inputs held in filter mode
* ----------------------------------------------------------------------------
ven      den    vss    {vdd}
vrst     drst   vss    0
vclamp   dclamp vss    0
vosc     dosc   vss    0
vkick    dkick  vss    0
