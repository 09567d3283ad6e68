# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# driver at the bottom of the support block, away from the bands
ClampVariant.draw("bovra_clamp_lv", support: { order: [:driver, :capacitor, :resistor] })
