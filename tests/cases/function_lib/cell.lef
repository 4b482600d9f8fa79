MACRO tcell
  SIZE 1.920 BY 15.120 ;
END tcell
