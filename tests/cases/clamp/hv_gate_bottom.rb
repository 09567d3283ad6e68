# encoding: utf-8
load File.join(File.dirname(__FILE__), "variant.rb")

# gate bar on the side away from the support block
ClampVariant.draw("bovra_clamp_hv", core: { gate: :bottom })
