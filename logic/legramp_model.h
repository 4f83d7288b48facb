// Reference model of the Legramp controller, stepped at each rising clock edge.
#pragma once

#include <array>
#include <cstdint>
#include <vector>

struct LegrampPins {
  bool start = false;
  int steps = 16;
  bool test_mode = false;
  bool test_decision = false;
  bool decision = false;
  uint8_t gray = 0;
  bool scan_clk = false;
  bool scan_en = false;
  bool scan_in = false;
};

struct LegrampOutputs {
  bool az = false;
  bool smp = false;
  bool cmp = false;
  bool ramp_en = false;
  bool test = false;
  bool ramp_start = false;
  uint8_t code = 0;
  bool overrange = false;
  bool done = false;
  bool scan_out = false;
};

// The model keeps every pin as sampled at each edge since reset, and whether the decision was
// high at any time from each edge to the next, and works each output out from the phase timing:
// compare start C0 = e0 + 18 edges after az rises at e0, ramp start R = C0 + S, window end
// F = R + W + 2, cmp falls at F + 1. The column latch closes in the first clock period from
// R + 2 .. R + W - 1 in which the decision is high, and the code is the count sampled at the edge
// that began that period, or at R + 1 for the period from R + 2. A decision test cycle starts no ramp (R = C0) and keeps the sample at
// C0 + 16.
class LegrampModel {
 public:
  static constexpr int AutozeroEdges = 16;
  static constexpr int CompareStart = AutozeroEdges + 2;
  static constexpr int SettleEdges = 5;  // the controller's SettleClocks
  static constexpr int DecisionWindow = 16;
  static constexpr int FrameBits = 27;

  LegrampOutputs out;
  std::array<bool, FrameBits> frame{};  // frame[0] leaves first
  bool frame_read = false;               // shifted since its last load
  bool load_dropped = false;             // last window end found scan_en high
  bool last_decision = false;

  void reset() {
    out = LegrampOutputs();
    frame.fill(false);
    frame_read = false;
    load_dropped = false;
    last_decision = false;
    history.clear();
    high.clear();
    active = false;
    decision_cycle = false;
  }

  bool idle() const { return !active; }
  bool in_decision_cycle() const { return active && decision_cycle; }

  // edge index of the next window end, valid while a cycle runs
  long window_end() const { return first + CompareStart + settle() + window + 2; }
  int settle() const { return decision_cycle ? 0 : SettleEdges; }
  long edges() const { return static_cast<long>(history.size()); }

  // the decision between edges, at every tick
  void sense(bool decision) {
    if (!high.empty() && decision)
      high.back() = true;
  }

  void edge(const LegrampPins& pins) {
    history.push_back(pins);
    high.push_back(pins.decision);
    const long n = edges() - 1;

    // CYCLE START
    if (!active) {
      out.test = sampled(n - 2).test_mode;
      decision_cycle = sampled(n - 2).test_mode && sampled(n - 2).test_decision;
      if (pins.start) {
        active = true;
        first = n;
        window = decision_cycle ? DecisionWindow : 4 * pins.steps;
        out.done = false;
      }
    }

    // PHASES
    const long compare = first + CompareStart;
    const long ramp = compare + settle();
    const long finish = ramp + window + 2;
    if (active) {
      out.az = n - first < AutozeroEdges;
      out.smp = n - first < AutozeroEdges + 1;
      out.cmp = n >= compare && n <= finish;
      out.ramp_en = out.cmp;
      out.ramp_start = n >= ramp && n <= finish && !decision_cycle;
      if (n == finish)
        out.done = true;
      if (n == finish + 1)
        active = false;
    }

    // SCAN PORT
    const bool scan_enabled = sampled(n - 2).scan_en;
    const bool shift = scan_enabled && sampled(n - 2).scan_clk && !sampled(n - 3).scan_clk;
    if (shift) {
      for (int i = 0; i < FrameBits - 1; i++)
        frame[i] = frame[i + 1];
      frame[FrameBits - 1] = sampled(n - 2).scan_in;
      frame_read = true;
    }

    // WINDOW END
    if (active && n == finish) {
      load_dropped = scan_enabled;
      if (decision_cycle) {
        last_decision = sampled(compare + DecisionWindow).decision;
        if (!scan_enabled)
          load_decision_frame(last_decision);
      } else {
        bool found = false;
        uint8_t gray = sampled(ramp + window - 1).gray;
        for (long e = ramp + 2; e < ramp + window && !found; e++) {
          if (high[e]) {
            found = true;
            gray = sampled(e == ramp + 2 ? e - 1 : e).gray;
          }
        }
        out.code = binary_of(gray);
        out.overrange = !found;
        if (!scan_enabled)
          load_code_frame(out.code, out.overrange);
      }
    }
    out.scan_out = frame[0];
  }

  static uint8_t binary_of(uint8_t gray) {
    uint8_t binary = gray;
    for (int shift = 1; shift < 8; shift <<= 1)
      binary ^= binary >> shift;
    return binary;
  }

  // Frame of the scan contract, in shift order
  static std::array<bool, FrameBits> frame_of(bool mode, int count, const std::vector<bool>& data) {
    std::array<bool, FrameBits> bits{};
    const bool header[4] = {true, false, true, false};
    for (int i = 0; i < 4; i++)
      bits[i] = header[i];
    bits[4] = mode;
    for (int i = 0; i < 5; i++)
      bits[5 + i] = (count >> (4 - i)) & 1;
    for (int i = 0; i < 16; i++)
      bits[10 + i] = data[i];
    bool parity = false;
    for (int i = 4; i < 26; i++)
      parity ^= bits[i];
    bits[26] = parity;
    return bits;
  }

 private:
  std::vector<LegrampPins> history;
  std::vector<bool> high;    // decision high from this edge to the next
  bool active = false;
  bool decision_cycle = false;
  long first = 0;
  int window = 0;
  std::vector<bool> record;  // decisions held, oldest first

  LegrampPins sampled(long n) const { return n < 0 ? LegrampPins() : history[n]; }

  void load_code_frame(uint8_t code, bool overrange) {
    std::vector<bool> data(16, false);
    data[7] = overrange;
    for (int i = 0; i < 8; i++)
      data[8 + i] = (code >> (7 - i)) & 1;
    frame = frame_of(false, 1, data);
    frame_read = false;
    record.clear();
  }

  void load_decision_frame(bool decision) {
    if (frame_read || !frame[4])
      record.clear();
    record.push_back(decision);
    if (record.size() > 16)
      record.erase(record.begin());
    std::vector<bool> data(16 - record.size(), false);
    data.insert(data.end(), record.begin(), record.end());
    frame = frame_of(true, static_cast<int>(record.size()), data);
    frame_read = false;
  }
};
