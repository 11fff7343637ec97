grid = 0.005

[site]
name = "CoreSite"
width = 0.48
height = = 3.78

[rails
layer = "Metal1"
