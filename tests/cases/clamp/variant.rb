# encoding: utf-8
# A clamp cell macro drawn through the clamp generator with some of its
# parameters changed. Changes merge into the macro's own parameters, nested
# hashes key by key. The GDS goes to $out and the parameters as built, in
# JSON, to $params.
require "json"

module BovraClamp
end

module ClampVariant
  LAYOUT = File.expand_path("../../../layout", File.dirname(__FILE__))

  def self.merge(base, changes)
    base.merge(changes) { |_, old, new| old.is_a?(Hash) && new.is_a?(Hash) ? merge(old, new) : new }
  end

  # The macro loads clamp.rb, which defines BovraClamp.build again; the
  # prepended module stays ahead of it.
  def self.draw(cell, changes = {})
    raise "no out path given (-rd out=...)" unless $out
    @changes = changes
    BovraClamp.singleton_class.prepend(Build)
    load File.join(LAYOUT, "#{cell}.rb")
  end

  def self.changes
    @changes
  end

  module Build
    def build(p)
      p = ClampVariant.merge(p, ClampVariant.changes).merge(out: $out)
      File.write($params, JSON.pretty_generate(p)) if $params
      super(p)
    end
  end
end
