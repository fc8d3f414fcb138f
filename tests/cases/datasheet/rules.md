<!-- made-up rule list for the datasheet tests, shaped as the kit's -->
|Rule             |Description                                                                                                                 |Value     
|-----------------|----------------------------------------------------------------------------------------------------------------------------|----------
|AFil.g           |5.6.  AFil.g Min. global Activ density [%]                                                                                  |35        
|AFil.g1          |5.6.  AFil.g1 Max. global Activ density [%]                                                                                 |55        
|GFil.g           |5.9.  GFil.g Min. global GatPoly density [%]                                                                                |15        
|M1.j             |5.16.  M1.j Min. global Metal1 density [%]                                                                                  |35        
|M2.j             |5.17. M2.j Min. global Metal2 density [%]                                                                                   |35        
|M3.j             |5.17. M3.j Min. global Metal3 density [%]                                                                                   |35        
|M4.j             |5.17. M4.j Min. global Metal4 density [%]                                                                                   |35        
|M5.j             |5.17. M5.j Min. global Metal5 density [%]                                                                                   |35        
|TM1.c            |5.22.  TM1.c Min. global TopMetal1 density [%]                                                                              |25        
|TM2.c            |5.25.  TM2.c Min. global TopMetal2 density [%]                                                                              |25        
