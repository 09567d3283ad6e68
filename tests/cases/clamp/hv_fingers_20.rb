# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# one block of 20 fingers, which ends left of the cell's centre, gate bar on top
ClampVariant.draw("bovra_clamp_hv", core: { fingers: 20 })
