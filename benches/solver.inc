* the whole channel: klu gives the same figures as the default solver in 10 to 15% less time
.options klu
