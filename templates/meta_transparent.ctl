* A latch passes D while open, so Q may cross before the closing edge.
meas tran m_qdat FIND v({{q}}) AT={{t1}}
meas tran m_qlo MIN v({{q}}) FROM={{t1}}
meas tran m_qhi MAX v({{q}}) FROM={{t1}}
echo "p{{i}}_qdat = $&m_qdat"
if m_qlo < {{vth}}
  if m_qhi > {{vth}}
    meas tran m_tfirst WHEN v({{q}})={{vth}} CROSS=1 FROM={{t1}}
    meas tran m_tlast WHEN v({{q}})={{vth}} CROSS=LAST
    echo "p{{i}}_tfirst = $&m_tfirst"
    echo "p{{i}}_tlast = $&m_tlast"
  end
end
