VERSION 5.7 ;

LAYER mcon
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 10.0 ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.2 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 5.0 ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.1 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 3.41 ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.047 ;
END met3

LAYER via3
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 3.41 ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.047 ;
END met4

LAYER via4
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 0.38 ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # mA per via
END via4

LAYER met5
  TYPE ROUTING ;
  WIDTH 0.3 ;
  RESISTANCE RPERSQ 0.0285 ;
END met5

END LIBRARY
