// Self-checking Verilator bench of the Legramp controller against its reference model.
#include <algorithm>
#include <array>
#include <cstdio>
#include <functional>
#include <map>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vlegramp_ctrl.h"
#include "legramp_model.h"
#include "verilated.h"

namespace {

constexpr long ClockPeriod = 50;  // ns, one tick is 1 ns
constexpr long ClockRise = 25;    // rising edges at 25 + 50 n
constexpr long StepTime = 200;
constexpr long CompareDelay = LegrampModel::CompareStart * ClockPeriod;
constexpr long SettleDelay = LegrampModel::SettleEdges * ClockPeriod;
constexpr int FrameBits = LegrampModel::FrameBits;
constexpr unsigned Seed = 7321;

// SCAN PORT TIMING
// The fastest a tester may run the port with the 20 MHz clk: scan_clk high and low for two clk
// periods, scan_en three clk periods before the first rise and two after the last, and scan_in
// changed only at falling edges of scan_clk.
constexpr long ScanMinHigh = 100;
constexpr long ScanMinLow = 100;
constexpr long ScanEnableSetup = 150;
constexpr long ScanEnableHold = 100;

using Frame = std::array<bool, FrameBits>;

std::string bits_of(const Frame& frame) {
  std::string text;
  for (bool bit : frame)
    text += bit ? '1' : '0';
  return text;
}

class Bench {
 public:
  explicit Bench(VerilatedContext* context) : dut(new Vlegramp_ctrl(context)), random(Seed) {
    dut->rst_n = 0;
    dut->clk = 0;
    dut->steps = 16;
    dut->eval();
  }

  long failures = 0;
  long cycles = 0;
  long frames = 0;

  // FAILURES
  void fail(const std::string& what) {
    failures++;
    if (failures <= 20)
      std::printf("FAIL at %ld ns: %s\n", now, what.c_str());
  }

  // EVENTS AND TICKS
  void at(long time, std::function<void()> action) { events.emplace(time, std::move(action)); }

  void run_until(long time) {
    while (now < time)
      tick();
  }

  void run_edges(int edges) { run_until(now + edges * ClockPeriod); }

  // first tick after now that is not a rising clock edge
  long quiet_tick(long after = 1) {
    long time = now + after;
    if (time % ClockPeriod == ClockRise)
      time++;
    return time;
  }

  long next_edge(long time) const {
    long edges = (time - ClockRise + ClockPeriod - 1) / ClockPeriod;
    return ClockRise + (edges < 0 ? 0 : edges) * ClockPeriod;
  }

  // PINS
  void reset(long low_ns) {
    at(quiet_tick(), [this] { dut->rst_n = 0; });
    run_until(quiet_tick() + low_ns);
    long release = quiet_tick();
    at(release, [this] { dut->rst_n = 1; });
    run_until(release + 1);
    first_edge = next_edge(release);
  }

  void set_mode(bool test_mode, bool test_decision) {
    decision_mode = test_mode && test_decision;
    long time = quiet_tick();
    at(time, [this, test_mode, test_decision] {
      dut->test_mode = test_mode;
      dut->test_decision = test_decision;
    });
    run_until(time + 3 * ClockPeriod + 1);
  }

  void set_start_code(uint8_t code) { start_code = code; }
  void set_random_gray(bool on) { random_gray = on; }

  // CYCLES
  // Starts one cycle of steps ramp steps and lays the decision waveform against the window's
  // start, which is ramp start in a conversion and compare start in decision test mode. Each
  // pair is a time from that start in ns and the level that out takes there. With hold_start
  // the next call follows back to back, and must come before the next cycle would start.
  // Returns the window's start.
  long cycle(int steps, const std::vector<std::pair<long, bool>>& decisions, bool hold_start = false) {
    long first;
    if (dut->start && !model.idle()) {
      first = time_of_edge(model.window_end() + 2);
      run_until(time_of_edge(model.window_end()) + 5);
      dut->steps = steps;
    } else {
      wait_idle();
      dut->steps = steps;
      long raise = quiet_tick();
      first = next_edge(raise + 1);
      at(raise, [this] { dut->start = 1; });
    }
    long origin = first + CompareDelay + (decision_mode ? 0 : SettleDelay);
    if (!hold_start)
      at(first + 5, [this] { dut->start = 0; });
    // A decision that moves on a rising clock edge races the Gray count, which the design
    // accepts as 1 LSB, so the bench moves it to the tick after.
    for (const auto& [offset, level] : decisions) {
      bool value = level;
      long time = origin + offset;
      if (time % ClockPeriod == ClockRise)
        time++;
      at(time, [this, value] { dut->decision = value; });
    }
    cycles++;
    run_until(first + 1);
    return origin;
  }

  long window_end_time() const { return time_of_edge(model.window_end()); }

  void wait_idle() {
    run_until(now + 1);
    long limit = now + 300 * 1000;
    while (!model.idle() && now < limit)
      tick();
    if (!model.idle())
      fail("the controller never returned to idle");
    run_edges(1);
  }

  // SCAN READ
  // Reads bits of the frame as a tester does: scan_out is taken at each rising scan_clk, before
  // the shift, and shift_in is presented at the falling edge before it.
  std::vector<bool> scan_read(int bits, const std::vector<bool>& shift_in, bool minimum_timing,
                              Frame* snapshot = nullptr) {
    std::vector<bool> read;
    long time = quiet_tick(pick(1, ClockPeriod));
    bool first_in = shift_in.empty() ? false : shift_in[0];
    at(time, [this, first_in] {
      dut->scan_en = 1;
      dut->scan_in = first_in;
    });
    time += minimum_timing ? ScanEnableSetup : ScanEnableSetup + pick(0, 400);
    for (int k = 0; k < bits; k++) {
      bool next_in = (k + 1 < static_cast<int>(shift_in.size())) ? shift_in[k + 1] : false;
      bool take_snapshot = (k == 0 && snapshot != nullptr);
      at(time, [this, &read, take_snapshot, snapshot] {
        if (take_snapshot)
          *snapshot = model.frame;
        read.push_back(dut->scan_out);
        dut->scan_clk = 1;
      });
      time += minimum_timing ? std::max(ScanMinHigh, ScanEnableHold) : ScanMinHigh + pick(0, 200);
      bool last = (k + 1 == bits);
      at(time, [this, next_in, last] {
        dut->scan_clk = 0;
        dut->scan_in = next_in;
        if (last)
          dut->scan_en = 0;
      });
      if (!last)
        time += minimum_timing ? ScanMinLow : ScanMinLow + pick(0, 200);
    }
    run_until(time);
    at(quiet_tick(), [this] {
      dut->scan_en = 0;
      dut->scan_in = 0;
    });
    run_until(quiet_tick() + 1);
    frames++;
    return read;
  }

  Frame read_frame(bool minimum_timing, const std::vector<bool>& shift_in = {}) {
    Frame snapshot{};
    std::vector<bool> read = scan_read(FrameBits, shift_in, minimum_timing, &snapshot);
    Frame frame{};
    for (int i = 0; i < FrameBits; i++)
      frame[i] = read[i];
    if (frame != snapshot)
      fail("frame read " + bits_of(frame) + ", the model held " + bits_of(snapshot));
    return frame;
  }

  // reset after some bits of a read, with the port left as the tester left it
  void reset_during_read(int bits, long low_ns) {
    scan_read(bits, {}, false);
    at(quiet_tick(), [this] { dut->scan_en = 1; });
    reset(low_ns);
    at(quiet_tick(), [this] { dut->scan_en = 0; });
    run_edges(2);
  }

  // scan_clk pulses with scan_en low, which must shift nothing
  void scan_noise(int pulses) {
    long time = quiet_tick(ScanEnableHold + pick(0, ClockPeriod));
    for (int k = 0; k < pulses; k++) {
      at(time, [this] { dut->scan_clk = 1; dut->scan_in = pick(0, 1); });
      time += pick(20, 300);
      at(time, [this] { dut->scan_clk = 0; });
      time += pick(20, 300);
    }
    run_until(time + 1);
  }

  int pick(int low, int high) { return std::uniform_int_distribution<int>(low, high)(random); }

  LegrampModel model;
  std::unique_ptr<Vlegramp_ctrl> dut;

 private:
  std::mt19937 random;
  std::multimap<long, std::function<void()>> events;
  long now = 0;
  long first_edge = 0;
  long last_mismatch = -ClockPeriod;
  uint8_t start_code = 0;
  uint8_t count = 0;
  int step_clocks = 0;
  bool random_gray = false;
  bool decision_mode = false;

  long time_of_edge(long index) const { return first_edge + index * ClockPeriod; }

  LegrampPins pins() const {
    LegrampPins pins;
    pins.start = dut->start;
    pins.steps = dut->steps;
    pins.test_mode = dut->test_mode;
    pins.test_decision = dut->test_decision;
    pins.decision = dut->decision;
    pins.gray = dut->gray;
    pins.scan_clk = dut->scan_clk;
    pins.scan_en = dut->scan_en;
    pins.scan_in = dut->scan_in;
    return pins;
  }

  // BENCH GRAY COUNTER
  // As in the d_cosim top: the count loads the start code while ramp_start is low and advances
  // every fourth edge after, moving 2 ns after the edge.
  void counter_edge() {
    uint8_t next = count;
    if (!dut->rst_n) {
      next = 0;
      step_clocks = 0;
    } else if (!dut->ramp_start) {
      next = start_code;
      step_clocks = 0;
    } else {
      if (step_clocks == 3)
        next = count + 1;
      step_clocks = (step_clocks + 1) & 3;
    }
    count = next;
    if (random_gray) {
      uint8_t value = pick(0, 255);
      at(now + pick(3, 45), [this, value] { dut->gray = value; });
    } else {
      uint8_t value = next ^ (next >> 1);
      at(now + 2, [this, value] { dut->gray = value; });
    }
  }

  void tick() {
    while (!events.empty() && events.begin()->first <= now) {
      auto action = std::move(events.begin()->second);
      events.erase(events.begin());
      action();
    }
    bool clk = (now % ClockPeriod) >= ClockRise;
    if (clk && !dut->clk) {
      counter_edge();
      if (dut->rst_n)
        model.edge(pins());
    }
    dut->clk = clk;
    dut->eval();
    if (!dut->rst_n)
      model.reset();
    else
      model.sense(dut->decision);
    compare();
    now++;
  }

  // Every output is compared at every tick, so a change away from a clock edge also fails.
  void compare() {
    const LegrampOutputs& want = model.out;
    std::string wrong;
    auto check = [&wrong](const char* name, long got, long expected) {
      if (got != expected)
        wrong += std::string(" ") + name + " " + std::to_string(got) + " (model " +
                 std::to_string(expected) + ")";
    };
    check("az", dut->az, want.az);
    check("smp", dut->smp, want.smp);
    check("cmp", dut->cmp, want.cmp);
    check("ramp_en", dut->ramp_en, want.ramp_en);
    check("test", dut->test, want.test);
    check("ramp_start", dut->ramp_start, want.ramp_start);
    check("code", dut->code, want.code);
    check("overrange", dut->overrange, want.overrange);
    check("done", dut->done, want.done);
    check("scan_out", dut->scan_out, want.scan_out);
    if (!wrong.empty() && now - last_mismatch >= ClockPeriod) {
      last_mismatch = now;
      fail("outputs differ:" + wrong);
    }
  }
};

// CHECK HELPERS
void expect_code(Bench& bench, const char* name, int code, bool overrange) {
  if (bench.dut->code != code || bench.dut->overrange != overrange)
    bench.fail(std::string(name) + ": code " + std::to_string(bench.dut->code) + " overrange " +
               std::to_string(bench.dut->overrange) + ", expected " + std::to_string(code) +
               " and " + std::to_string(overrange));
}

void expect_frame(Bench& bench, const char* name, const Frame& frame, const Frame& expected) {
  if (frame != expected)
    bench.fail(std::string(name) + ": frame " + bits_of(frame) + ", expected " + bits_of(expected));
}

Frame code_frame(int code, bool overrange) {
  std::vector<bool> data(16, false);
  data[7] = overrange;
  for (int i = 0; i < 8; i++)
    data[8 + i] = (code >> (7 - i)) & 1;
  return LegrampModel::frame_of(false, 1, data);
}

Frame decision_frame(const std::vector<bool>& decisions) {
  std::vector<bool> held(decisions.end() - std::min<size_t>(decisions.size(), 16), decisions.end());
  std::vector<bool> data(16 - held.size(), false);
  data.insert(data.end(), held.begin(), held.end());
  return LegrampModel::frame_of(true, static_cast<int>(held.size()), data);
}

// Scan contract decode: header, even parity over mode, count, data and parity.
bool frame_sound(const Frame& frame) {
  bool parity = false;
  for (int i = 4; i < FrameBits; i++)
    parity ^= frame[i];
  return frame[0] && !frame[1] && frame[2] && !frame[3] && !parity;
}

void expect_literal(Bench& bench, const char* name, const Frame& frame, const std::string& expected) {
  if (bits_of(frame) != expected)
    bench.fail(std::string(name) + ": frame " + bits_of(frame) + ", expected " + expected);
}

// DIRECTED NORMAL MODE
void directed_conversions(Bench& bench) {
  bench.set_start_code(40);

  // blanking glitch, capture at step 6, later fall and rise
  bench.cycle(16, {{10, true}, {60, false}, {6 * StepTime + 120, true}, {9 * StepTime + 30, false},
                   {12 * StepTime + 50, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "capture at step 6 with blanking glitch", 46, false);

  bench.cycle(16, {});
  bench.wait_idle();
  expect_code(bench, "overrange in window", 55, true);

  // decision high through blanking
  bench.set_start_code(100);
  bench.cycle(16, {{-300, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "decision high through blanking captures step 0", 100, false);

  // a column kicked high at compare start and back low before the ramp starts
  bench.cycle(16, {{-SettleDelay + 10, true}, {-20, false}});
  bench.wait_idle();
  expect_code(bench, "kick over the settle interval", 115, true);
  bench.cycle(16, {{-SettleDelay + 10, true}, {40, false}});
  bench.wait_idle();
  expect_code(bench, "kick lasting to the blanked edge", 115, true);

  // a pulse seen by the blanked edge only, then by the first valid edge only
  bench.cycle(16, {{40, true}, {60, false}});
  bench.wait_idle();
  expect_code(bench, "pulse on the blanked edge only", 115, true);
  bench.cycle(16, {{90, true}, {110, false}});
  bench.wait_idle();
  expect_code(bench, "pulse on the first valid edge", 100, false);

  // a pulse between two edges closes the latch, and the latch holds after it
  bench.cycle(16, {{6 * StepTime + 110, true}, {6 * StepTime + 130, false}});
  bench.wait_idle();
  expect_code(bench, "pulse between two edges", 106, false);

  bench.cycle(16, {{3 * StepTime + 190, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "decision 190 ns into step 3", 103, false);

  // the pairing lead: a sample is paired with the count one clock before it
  bench.cycle(16, {{4 * StepTime + 10, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "decision 10 ns into step 4", 103, false);
  bench.cycle(16, {{4 * StepTime + 60, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "decision 60 ns into step 4", 104, false);

  bench.cycle(16, {{15 * StepTime + 190, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "decision late in the last step", 115, false);

  // out rising after the last sample is not taken
  bench.cycle(16, {{16 * StepTime + 10, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "decision after the window", 115, true);

  // full ramp
  bench.set_start_code(0);
  bench.cycle(256, {{200 * StepTime + 100, true}, {256 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "full ramp capture at step 200", 200, false);
  bench.cycle(256, {});
  bench.wait_idle();
  expect_code(bench, "full ramp overrange", 255, true);

  // back to back with start held high
  bench.set_start_code(7);
  bench.cycle(16, {{5 * StepTime + 70, true}, {16 * StepTime + 140, false}}, true);
  bench.run_until(bench.window_end_time() + 1);
  expect_code(bench, "back to back, first code", 12, false);
  bench.cycle(16, {{2 * StepTime + 70, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_code(bench, "back to back, second code", 9, false);
}

// RANDOM NORMAL MODE
void random_conversions(Bench& bench, int count) {
  for (int k = 0; k < count; k++) {
    int kind = bench.pick(0, 9);
    int steps = kind < 6 ? 16 : kind < 8 ? bench.pick(1, 40) : kind < 9 ? 256 : bench.pick(1, 256);
    bench.set_start_code(bench.pick(0, 255));
    bench.set_random_gray(bench.pick(0, 2) == 0);

    std::vector<std::pair<long, bool>> decisions;
    long window = steps * StepTime;
    long time = -bench.pick(0, 400);
    for (int glitch = bench.pick(0, 3); glitch > 0; glitch--) {
      time += bench.pick(1, 300);
      decisions.push_back({time, true});
      time += bench.pick(1, 80);
      decisions.push_back({time, false});
    }
    if (bench.pick(0, 5) != 0) {
      time += bench.pick(1, static_cast<int>(window + 200));
      decisions.push_back({time, true});
      for (int bounce = bench.pick(0, 3); bounce > 0; bounce--) {
        time += bench.pick(1, 400);
        decisions.push_back({time, false});
        time += bench.pick(1, 400);
        decisions.push_back({time, true});
      }
    }
    decisions.push_back({std::max(time, window) + 140, false});
    bool back_to_back = k + 1 < count && bench.pick(0, 3) == 0;
    bench.cycle(steps, decisions, back_to_back);
    if (!back_to_back)
      bench.wait_idle();
  }
  bench.set_random_gray(false);
}

// CODE TEST MODE
void code_test_mode(Bench& bench, int count) {
  bench.set_mode(true, false);
  for (int k = 0; k < count; k++) {
    int steps = bench.pick(0, 1) ? 16 : bench.pick(1, 64);
    bench.set_start_code(bench.pick(0, 255));
    bench.set_random_gray(bench.pick(0, 1) == 0);
    long rise = bench.pick(-100, steps * StepTime + 300);
    long compare = bench.cycle(steps, {{rise, true}, {rise + bench.pick(20, 3000), false}});

    // some reads run during the cycle, and the window end may fall inside them
    bool overlapped = bench.pick(0, 3) == 0;
    if (overlapped) {
      bench.run_until(compare + bench.pick(-900, steps * StepTime));
      bench.scan_read(bench.pick(1, FrameBits), {}, false);
    }
    bench.wait_idle();
    if (bench.model.load_dropped && !overlapped)
      bench.fail("code test mode: frame load dropped with the port quiet");
    Frame frame = bench.read_frame(k % 2 == 0);
    if (bench.model.load_dropped)
      continue;
    if (!frame_sound(frame))
      bench.fail("code frame fails its header or parity: " + bits_of(frame));
    expect_frame(bench, "code frame", frame, code_frame(bench.dut->code, bench.dut->overrange));
  }
  bench.set_random_gray(false);
  bench.set_mode(false, false);
}

// DECISION TEST MODE
// Out holds its level from the tenth clock of the window to past its end, with glitches before.
std::vector<std::pair<long, bool>> decision_waveform(Bench& bench, bool level) {
  std::vector<std::pair<long, bool>> decisions;
  long time = -bench.pick(0, 300);
  for (int glitch = bench.pick(0, 3); glitch > 0; glitch--) {
    time += bench.pick(1, 150);
    decisions.push_back({time, true});
    time += bench.pick(1, 60);
    decisions.push_back({time, false});
  }
  decisions.push_back({std::max(time + 1, 10 * ClockPeriod), level});
  decisions.push_back({(LegrampModel::DecisionWindow + 4) * ClockPeriod, bench.pick(0, 1) == 1});
  return decisions;
}

void decision_cycle(Bench& bench, bool level, bool back_to_back = false) {
  bench.cycle(16, decision_waveform(bench, level), back_to_back);
  if (back_to_back)
    bench.run_until(bench.window_end_time() + 1);
  else
    bench.wait_idle();
  if (bench.model.last_decision != level)
    bench.fail("decision test mode: the model took the wrong level");
}

void decision_test_mode(Bench& bench, int records) {
  bench.set_mode(true, true);
  for (int k = 0; k < records; k++) {
    int held = k == 0 ? 16 : k == 1 ? 20 : k == 2 ? 1 : bench.pick(1, 20);
    std::vector<bool> decisions;
    for (int i = 0; i < held; i++) {
      bool level = bench.pick(0, 1) == 1;
      decision_cycle(bench, level, i + 1 < held && bench.pick(0, 2) == 0);
      decisions.push_back(level);
    }
    Frame frame = bench.read_frame(k % 2 == 0);
    if (!frame_sound(frame))
      bench.fail("decision frame fails its header or parity: " + bits_of(frame));
    expect_frame(bench, "decision frame", frame, decision_frame(decisions));
  }

  // a read starts a new record
  decision_cycle(bench, true);
  bench.read_frame(true);
  decision_cycle(bench, false);
  expect_frame(bench, "record after a read", bench.read_frame(false), decision_frame({false}));

  // so does a partial read
  decision_cycle(bench, true);
  bench.scan_read(5, {}, true);
  decision_cycle(bench, true);
  expect_frame(bench, "record after a partial read", bench.read_frame(true), decision_frame({true}));

  // and a code frame
  decision_cycle(bench, true);
  bench.set_mode(true, false);
  bench.cycle(16, {{500, true}, {3400, false}});
  bench.wait_idle();
  bench.set_mode(true, true);
  decision_cycle(bench, false);
  expect_frame(bench, "record after a code frame", bench.read_frame(false), decision_frame({false}));
  bench.set_mode(false, false);
}

// SCAN CONTRACT
// Two frames spelled out bit by bit, header first, as a tester reads them.
void contract_frames(Bench& bench) {
  bench.read_frame(true);
  bench.set_mode(true, true);
  decision_cycle(bench, true);
  decision_cycle(bench, false);
  expect_literal(bench, "decisions 1 then 0", bench.read_frame(true), "101010001000000000000000101");

  bench.set_mode(true, false);
  bench.set_start_code(40);
  bench.cycle(16, {{6 * StepTime + 120, true}, {16 * StepTime + 140, false}});
  bench.wait_idle();
  expect_literal(bench, "code 46", bench.read_frame(false), "101000000100000000001011101");
  bench.set_mode(false, false);
}

// SCAN PORT
void scan_port(Bench& bench, int rounds) {
  bench.set_mode(true, false);
  for (int k = 0; k < rounds; k++) {
    bench.set_start_code(bench.pick(0, 255));
    bench.cycle(16, {{bench.pick(0, 3400), true}, {3500, false}});
    bench.wait_idle();
    bench.scan_noise(bench.pick(0, 4));

    // the bits shifted in come back in order on the next read
    std::vector<bool> pattern;
    for (int i = 0; i < FrameBits; i++)
      pattern.push_back(bench.pick(0, 1) == 1);
    bench.read_frame(k % 2 == 0, pattern);
    Frame echo = bench.read_frame(k % 2 == 1);
    Frame expected{};
    for (int i = 0; i < FrameBits; i++)
      expected[i] = pattern[i];
    expect_frame(bench, "shifted-in pattern", echo, expected);
  }

  // a read over a window end loads nothing
  bench.set_start_code(30);
  bench.cycle(16, {{4 * StepTime + 100, true}, {3500, false}});
  bench.wait_idle();
  std::vector<bool> pattern(FrameBits, true);
  bench.read_frame(true, pattern);
  long compare = bench.cycle(16, {{2 * StepTime + 100, true}, {3500, false}});
  bench.run_until(compare + 14 * StepTime);
  bench.scan_read(3, {}, false);
  if (!bench.model.load_dropped)
    bench.fail("code read over a window end: the window end was not covered");
  bench.wait_idle();
  expect_code(bench, "code register loads under a read", 32, false);
  Frame left{};
  for (int i = 0; i < FrameBits; i++)
    left[i] = i < FrameBits - 3;
  expect_frame(bench, "frame left by a read over a window end", bench.read_frame(false), left);

  // the next decision after such a read starts a new record
  bench.set_mode(true, true);
  decision_cycle(bench, true);
  compare = bench.cycle(16, decision_waveform(bench, true));
  bench.run_until(compare + 8 * ClockPeriod);
  bench.scan_read(FrameBits, {}, false);
  if (!bench.model.load_dropped)
    bench.fail("read over a window end: the window end was not covered");
  bench.wait_idle();
  decision_cycle(bench, false);
  expect_frame(bench, "record after a dropped load", bench.read_frame(true), decision_frame({false}));
  bench.set_mode(false, false);
}

// MODE PINS AND RESET
void modes_and_reset(Bench& bench, int rounds) {
  for (int k = 0; k < rounds; k++) {
    // mode pins moved during a cycle act only on the next one
    bench.set_mode(bench.pick(0, 1), bench.pick(0, 1));
    bench.set_start_code(bench.pick(0, 200));
    long compare = bench.cycle(16, {{bench.pick(0, 3000), true}, {3400, false}});
    bench.run_until(compare - bench.pick(0, 800));
    bench.set_mode(bench.pick(0, 1), bench.pick(0, 1));
    bench.wait_idle();

    // reset at a random point of a cycle or a read
    compare = bench.cycle(16, {{bench.pick(0, 3000), true}, {3400, false}});
    if (k % 2 == 0) {
      bench.run_until(compare + bench.pick(-900, 3600));
      bench.reset(bench.pick(1, 120));
    } else {
      bench.wait_idle();
      bench.reset_during_read(bench.pick(0, 26), bench.pick(1, 120));
    }
    bench.wait_idle();
  }
  bench.set_mode(false, false);
}

}  // namespace

int main(int argc, char** argv) {
  auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  Bench bench(context.get());

  bench.reset(100);
  directed_conversions(bench);
  contract_frames(bench);
  random_conversions(bench, 400);
  code_test_mode(bench, 60);
  decision_test_mode(bench, 40);
  scan_port(bench, 30);
  modes_and_reset(bench, 40);
  random_conversions(bench, 100);

  bench.dut->final();
  std::printf("bench_cycles = %ld\n", bench.cycles);
  std::printf("bench_frames = %ld\n", bench.frames);
  std::printf("bench_failures = %ld\n", bench.failures);

  // a bench that ran nothing proves nothing
  if (bench.cycles < 500 || bench.frames < 100) {
    std::printf("bench ran too few cycles or frames\n");
    return 1;
  }
  return 0;
}
