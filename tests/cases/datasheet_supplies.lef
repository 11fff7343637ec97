# supply pins only, for pages of cells that have no LEF yet
VERSION 5.7 ;
MACRO datasheet_supplies
  CLASS CORE ;
  SIZE 1.000 BY 3.780 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END datasheet_supplies
END LIBRARY
