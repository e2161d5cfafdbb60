[[spec]]
name = "margin"
figure = loop.pm_deg
