* empty header: the stand-in needs no models
